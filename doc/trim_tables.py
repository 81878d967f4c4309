#!/usr/bin/env python3
"""Writes doc/trim_tables.rst, the datasheet's tables on trim on silicon and the level trim,
from the tempco run folders of a signoff run.

    python3 doc/trim_tables.py LABEL build/signoff/syltrimref [doc/trim_tables.rst]

LABEL names the run, for instance 'CI run of 346f826'. Every corner and all 30 mismatch seeds
must be there, with every figure; anything missing stops the script.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from syltrimref.summary import compare, mean_sigma, read_figures  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
SEEDS = range(1, 31)
TRIM = ("code", "best_code", "code_error", "tempco_ppm", "vref_v", "level_code", "level_code_error",
        "level_tempco_ppm", "level_vref_v")
CONDUCTION = ("heater_mw", "package_mw", "model_step_uv", "local_rise_mk", "local_step_uv",
              "die_rise_mk", "die_step_uv", "package_rise_min_k", "package_rise_max_k",
              "package_step_min_uv", "package_step_max_uv", "coupling_uv", "coupling_median_uv",
              "coupling_start_uv")


def figures(run, where, names):
    return read_figures(Path(run) / "spec" / "tempco" / where / "command.log", names)


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def misses(entry):
    counts = entry["misses"]
    return f"{counts['0']} / {counts['1']} / {counts['2 or more']}"


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__)
    label, run = sys.argv[1], Path(sys.argv[2])
    output = Path(sys.argv[3]) if len(sys.argv) == 4 else ROOT / "doc/trim_tables.rst"
    try:
        corners = {corner: figures(run, corner, TRIM + CONDUCTION) for corner in CORNERS}
        seeds = {f"seed {seed}": figures(run, f"tt_sample_{seed}", TRIM) for seed in SEEDS}
    except ValueError as error:
        sys.exit(f"trim_tables: {error}")

    text = [f".. Written by doc/trim_tables.py from the tempco run folders of the {label};",
            "   do not edit.", ""]

    text.append(f"Conduction estimate against the specification's model, {label}:\n")
    rows = []
    for name, unit, key, scale, digits in (
            ("heater power", "mW", "heater_mw", 1, 3), ("added to the supply by HEAT", "mW", "package_mw", 1, 3),
            ("step of d(k) at 10 K/mW", "uV a code", "model_step_uv", 1, 0),
            ("local rise of the pair", "mK", "local_rise_mk", 1, 1), ("its step of d(k)", "uV a code", "local_step_uv", 1, 2),
            ("die rise after 5 ms", "mK", "die_rise_mk", 1, 1), ("its step of d(k)", "uV a code", "die_step_uv", 1, 2),
            ("package rise, 50 K/W", "K", "package_rise_min_k", 1, 3), ("its step of d(k)", "uV a code", "package_step_min_uv", 1, 1),
            ("package rise, 100 K/W", "K", "package_rise_max_k", 1, 3), ("its step of d(k)", "uV a code", "package_step_max_uv", 1, 1)):
        rows.append([f"{name} ({unit})"] + [f"{corners[c][key] * scale:.{digits}f}" for c in CORNERS])
    text.append(table(["figure", *CORNERS], rows))

    text.append(f"\nHeater coupling and the resolution of a DC reading, {label}:\n")
    rows = [["largest heater-on minus heater-off reading over the codes (uV)"]
            + [f"{corners[c]['coupling_uv']:.1f}" for c in CORNERS],
            ["median over the codes (uV)"] + [f"{corners[c]['coupling_median_uv']:.1f}" for c in CORNERS],
            ["code 7 from two starts, larger difference (uV)"]
            + [f"{corners[c]['coupling_start_uv']:.1f}" for c in CORNERS]]
    text.append(table(["figure", *CORNERS], rows))

    text.append(f"\nThe two procedures on the same parts, {label}:\n")
    rows = []
    for name, parts in (("3 corners", corners), ("30 mismatch seeds at tt", seeds)):
        result = compare(parts)
        for procedure, title in (("heating", "heating difference"), ("level", "level trim")):
            entry = result[procedure]
            rows.append([name, title, misses(entry),
                         f"{entry['worst_ppm']:.1f} ppm/C ({entry['worst_at']})"])
    text.append(table(["parts", "procedure", "codes off by 0 / 1 / 2 or more", "worst box tempco"], rows))

    rows = []
    for title, code, vref in (("heating difference", "code", "vref_v"), ("level trim", "level_code", "level_vref_v")):
        mean, sigma = mean_sigma([parts[vref] for parts in seeds.values()])
        spread = [parts[code] for parts in seeds.values()]
        rows.append([title, f"{mean:.5f} V", f"{1e3 * sigma:.2f} mV", f"{min(spread):.0f} to {max(spread):.0f}"])
    text.append(f"\nVREF at 25 C at each procedure's code over the 30 mismatch seeds at tt, {label}:\n")
    text.append(table(["procedure", "mean", "sigma", "codes chosen"], rows))

    rows = []
    for where, parts in [*corners.items(), *seeds.items()]:
        if parts["code_error"] or parts["level_code_error"]:
            rows.append([where, f"{parts['best_code']:.0f}", f"{parts['code']:.0f}",
                         f"{parts['tempco_ppm']:.1f}", f"{parts['level_code']:.0f}",
                         f"{parts['level_tempco_ppm']:.1f}"])
    text.append(f"\nEvery part where either procedure missed the best code, {label}:\n")
    if rows:
        text.append(table(["part", "best code", "heating code", "its tempco (ppm/C)", "level code",
                           "its tempco (ppm/C)"], rows))
    else:
        text.append("None.\n")
    output.write_text("\n".join(text))


if __name__ == "__main__":
    main()
