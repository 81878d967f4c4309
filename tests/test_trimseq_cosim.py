"""Co-simulation of the trim sequencer with the tap buffers in ngspice."""

import os
import shutil
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", ""))
KIT = PDK_ROOT / "ihp-sg13g2"
NGSPICE = shutil.which("ngspice") or "ngspice"

VDDD = 1.2
TRIM = 5
STEP = 300e-9
EDGE = 2e-9
RESET_RELEASE = 200e-9
TEST_RISE = 600e-9
SEQUENCE_EDGES = 33

TAPS = [f"tap{k}" for k in range(1, 16)]

OSDI_MODELS = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


def pwl(points):
    """PWL source text from (time, level) corners with EDGE-long transitions."""
    corners = []
    level = points[0][1]
    corners.append((0.0, level))
    for time, new_level in points[1:]:
        corners.append((time - EDGE / 2, level))
        corners.append((time + EDGE / 2, new_level))
        level = new_level
    text = " ".join(f"{t:.4e} {v * VDDD:.4g}" for t, v in corners)
    return f"PWL({text})"


def stimulus():
    """Source levels and the expected (TAP code, HEAT) in the middle of every step."""
    clock_edges = [TEST_RISE + STEP * k for k in range(1, SEQUENCE_EDGES + 1)]

    # Release TEST, raise it again and take one more step
    test_fall = clock_edges[-1] + STEP
    test_again = test_fall + STEP
    clock_edges.append(test_again + STEP)
    stop = clock_edges[-1] + STEP

    clock = [(0.0, 0)]
    for edge in clock_edges:
        clock += [(edge, 1), (edge + STEP / 2, 0)]

    test = [(0.0, 0), (TEST_RISE, 1), (test_fall, 0), (test_again, 1)]
    reset = [(0.0, 0), (RESET_RELEASE, 1)]

    checks = [((RESET_RELEASE + TEST_RISE) / 2, TRIM, 0)]
    for step in range(SEQUENCE_EDGES + 1):
        middle = TEST_RISE + STEP * step + STEP / 2
        if step < 16:
            checks.append((middle, step, 0))
        elif step < 32:
            checks.append((middle, step - 16, 1))
        else:
            checks.append((middle, TRIM, 0))
    checks.append((test_fall + STEP / 2, TRIM, 0))
    checks.append((test_again + STEP / 2, 0, 0))
    checks.append((clock_edges[-1] + STEP / 2, 1, 0))

    return clock, reset, test, stop, checks


def write_deck(folder, clock, reset, test, stop):
    spiceinit = ["set num_threads=1"]
    spiceinit += [f"osdi {KIT}/libs.tech/ngspice/osdi/{name}" for name in OSDI_MODELS]
    (folder / ".spiceinit").write_text("\n".join(spiceinit) + "\n")

    cosim = (ROOT / "benches/trimseq_cosim.inc").read_text()
    (folder / "trimseq_cosim.inc").write_text(cosim.replace("@ROOT@", str(ROOT)))

    trim_levels = "\n".join(
        f"vtrim{bit} trim{bit}_src 0 {VDDD * ((TRIM >> bit) & 1)}\n"
        f"rtrim{bit} trim{bit}_src trim{bit} 1k"
        for bit in range(4)
    )
    a_nodes = " ".join(f"a{k}" for k in range(1, 16))
    tap_nodes = " ".join(TAPS)
    deck = f"""trimseq co-simulation with tap buffers
.lib {KIT}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include {KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include {ROOT}/ip/tapbuf.spice
.include trimseq_cosim.inc
.param vddd={VDDD}
.options method=gear reltol=1e-4

vvddd vddd 0 {{vddd}}
vtclk tclk_src 0 {pwl(clock)}
rtclk tclk_src tclk 1k
vrstn rstn_src 0 {pwl(reset)}
rrstn rstn_src rstn 1k
vtest test_src 0 {pwl(test)}
rtest test_src test 1k
{trim_levels}

xlogic tclk rstn test trim0 trim1 trim2 trim3 vddd 0 {a_nodes} ah trimseq_cosim
xbuffers vddd 0 {a_nodes} ah {tap_nodes} heat tapbuf

.control
tran 1n {stop:.4e} 0 2n
wrdata taps.txt {tap_nodes} heat
.endc
.end
"""
    (folder / "trimseq.cir").write_text(deck)


def read_wrdata(path, count):
    table = np.loadtxt(path)
    time = table[:, 0]
    return time, [table[:, 2 * k + 1] for k in range(count)]


def test_trimseq_sequence(tmp_path):
    assert shutil.which(NGSPICE), "ngspice not found"
    assert shutil.which("iverilog"), "iverilog not found"
    assert (KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice").is_file(), \
        f"IHP SG13G2 kit not found under PDK_ROOT ({PDK_ROOT})"

    subprocess.run(["make", "-C", str(ROOT), "rtl"], check=True)

    clock, reset, test, stop, checks = stimulus()
    write_deck(tmp_path, clock, reset, test, stop)

    run = subprocess.run(
        [NGSPICE, "-b", "trimseq.cir"],
        cwd=tmp_path, capture_output=True, text=True,
    )
    log = run.stdout + run.stderr
    (tmp_path / "ngspice.log").write_text(log)
    assert run.returncode == 0, log[-3000:]
    for marker in ("Error", "error:", "Timestep too small", "doAnalyses"):
        assert marker not in log, log[-3000:]
    assert (tmp_path / "taps.txt").is_file(), log[-3000:]

    time, waves = read_wrdata(tmp_path / "taps.txt", 16)
    assert time[-1] >= stop * 0.999, "transient stopped early"

    failures = []
    names = TAPS + ["heat"]
    previous = None
    for when, code, heat in checks:
        expected = [k == code for k in range(1, 16)] + [bool(heat)]
        for name, wave, high in zip(names, waves, expected):
            level = float(np.interp(when, time, wave))
            if high and level <= VDDD / 2:
                failures.append(f"{when * 1e9:.0f} ns: {name} low ({level:.3f} V)")
            if not high and level >= 0.1 * VDDD:
                failures.append(f"{when * 1e9:.0f} ns: {name} high ({level:.3f} V)")

        # One clean transition at most between neighbouring checks
        if previous is not None:
            start, was = previous
            window = (time >= start) & (time <= when)
            for name, wave, before, after in zip(names, waves, was, expected):
                above = wave[window] > VDDD / 2
                crossings = int(np.count_nonzero(above[1:] != above[:-1]))
                if crossings != int(before != after):
                    failures.append(
                        f"{start * 1e9:.0f} to {when * 1e9:.0f} ns: "
                        f"{name} crosses VDDD/2 {crossings} times"
                    )
        previous = (when, expected)

    assert not failures, "\n".join(failures)
