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

# Lock-in run on its own short image: 2 cycles a half period, one pair of periods for the
# warm-up and one a code, on a 10 MHz TCLK
LOCKIN_PARAMETERS = {"PeriodCycles": 4, "PairsPerCode": 1, "WarmupPairs": 1}
LOCKIN_CLOCK = 100e-9
LOCKIN_EDGES = 4 * 2 * (1 + 16) + 4

TAPS = [f"tap{k}" for k in range(1, 16)]
NAMES = TAPS + ["heat", "as", "ast"]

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
    """Sources of the stepped mode, and the expected (TAP code, HEAT, STEN, STEER) in the middle
    of every step."""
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

    checks = [((RESET_RELEASE + TEST_RISE) / 2, TRIM, 0, 0, 0)]
    for step in range(SEQUENCE_EDGES + 1):
        middle = TEST_RISE + STEP * step + STEP / 2
        if step < 16:
            checks.append((middle, step, 0, 0, 0))
        elif step < 32:
            checks.append((middle, step - 16, 1, 0, 0))
        else:
            checks.append((middle, TRIM, 0, 0, 0))
    checks.append((test_fall + STEP / 2, TRIM, 0, 0, 0))
    checks.append((test_again + STEP / 2, 0, 0, 0, 0))
    checks.append((clock_edges[-1] + STEP / 2, 1, 0, 0, 0))

    sources = {"tclk": clock, "rstn": reset, "test": test, "lockin": [(0.0, 0)]}
    return sources, stop, checks


def lockin_expected(edge):
    """(TAP code, STEN, STEER) after the given TCLK edge of the short lock-in sequence."""
    half_cycles = LOCKIN_PARAMETERS["PeriodCycles"] // 2
    warmup_halves = 4 * LOCKIN_PARAMETERS["WarmupPairs"]
    code_halves = 4 * LOCKIN_PARAMETERS["PairsPerCode"]
    if edge == 0:
        return 0, 0, 0
    half = (edge - 1) // half_cycles
    if half < warmup_halves:
        return 0, 1, int(half % 2 == 0)
    half -= warmup_halves
    if half < 16 * code_halves:
        return half // code_halves, 1, int(half % 4 in (0, 3))
    return TRIM, 0, 0


def lockin_stimulus():
    """Sources of the lock-in mode, and the expected (TAP code, HEAT, STEN, STEER) between edges."""
    clock_edges = [TEST_RISE + STEP + LOCKIN_CLOCK * k for k in range(LOCKIN_EDGES)]
    stop = clock_edges[-1] + LOCKIN_CLOCK

    clock = [(0.0, 0)]
    for edge in clock_edges:
        clock += [(edge, 1), (edge + LOCKIN_CLOCK / 2, 0)]

    checks = [((RESET_RELEASE + TEST_RISE) / 2, TRIM, 0, 0, 0),
              ((TEST_RISE + clock_edges[0]) / 2, 0, 0, 0, 0)]
    for edge, time in enumerate(clock_edges, start=1):
        code, steering, near = lockin_expected(edge)
        checks.append((time + LOCKIN_CLOCK / 2, code, 0, steering, near))

    sources = {"tclk": clock, "rstn": [(0.0, 0), (RESET_RELEASE, 1)],
               "test": [(0.0, 0), (TEST_RISE, 1)], "lockin": [(0.0, 0), (TEST_RISE, 1)]}
    return sources, stop, checks


def write_deck(folder, sources, stop, image=None):
    spiceinit = ["set num_threads=1"]
    spiceinit += [f"osdi {KIT}/libs.tech/ngspice/osdi/{name}" for name in OSDI_MODELS]
    (folder / ".spiceinit").write_text("\n".join(spiceinit) + "\n")

    cosim = (ROOT / "benches/trimseq_cosim.inc").read_text()
    if image is not None:
        cosim = cosim.replace("@ROOT@/build/rtl/trimseq.vvp", str(image))
    (folder / "trimseq_cosim.inc").write_text(cosim.replace("@ROOT@", str(ROOT)))

    trim_levels = "\n".join(
        f"vtrim{bit} trim{bit}_src 0 {VDDD * ((TRIM >> bit) & 1)}\n"
        f"rtrim{bit} trim{bit}_src trim{bit} 1k"
        for bit in range(4)
    )
    pins = "\n".join(f"v{name} {name}_src 0 {pwl(points)}\nr{name} {name}_src {name} 1k"
                     for name, points in sources.items())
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
{pins}
{trim_levels}

xlogic tclk rstn test lockin trim0 trim1 trim2 trim3 vddd 0 {a_nodes} ah as ast trimseq_cosim
xbuffers vddd 0 {a_nodes} ah as ast {tap_nodes} heat sten steer tapbuf

.control
tran 1n {stop:.4e} 0 2n
wrdata taps.txt {" ".join(NAMES)}
.endc
.end
"""
    (folder / "trimseq.cir").write_text(deck)


def read_wrdata(path, count):
    table = np.loadtxt(path)
    time = table[:, 0]
    return time, [table[:, 2 * k + 1] for k in range(count)]


def simulate(folder, sources, stop, image=None):
    assert shutil.which(NGSPICE), "ngspice not found"
    assert (KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice").is_file(), \
        f"IHP SG13G2 kit not found under PDK_ROOT ({PDK_ROOT})"
    write_deck(folder, sources, stop, image)

    run = subprocess.run(
        [NGSPICE, "-b", "trimseq.cir"],
        cwd=folder, capture_output=True, text=True,
    )
    log = run.stdout + run.stderr
    (folder / "ngspice.log").write_text(log)
    assert run.returncode == 0, log[-3000:]
    for marker in ("Error", "error:", "Timestep too small", "doAnalyses"):
        assert marker not in log, log[-3000:]
    assert (folder / "taps.txt").is_file(), log[-3000:]

    time, waves = read_wrdata(folder / "taps.txt", len(NAMES))
    assert time[-1] >= stop * 0.999, "transient stopped early"
    return time, waves


def check_waves(time, waves, checks):
    failures = []
    previous = None
    for when, code, heat, steering, near in checks:
        expected = [k == code for k in range(1, 16)] + [bool(heat), bool(steering), bool(near)]
        for name, wave, high in zip(NAMES, waves, expected):
            level = float(np.interp(when, time, wave))
            if high and level <= VDDD / 2:
                failures.append(f"{when * 1e9:.0f} ns: {name} low ({level:.3f} V)")
            if not high and level >= 0.1 * VDDD:
                failures.append(f"{when * 1e9:.0f} ns: {name} high ({level:.3f} V)")

        # One clean transition at most between neighbouring checks
        if previous is not None:
            start, was = previous
            window = (time >= start) & (time <= when)
            for name, wave, before, after in zip(NAMES, waves, was, expected):
                above = wave[window] > VDDD / 2
                crossings = int(np.count_nonzero(above[1:] != above[:-1]))
                if crossings != int(before != after):
                    failures.append(
                        f"{start * 1e9:.0f} to {when * 1e9:.0f} ns: "
                        f"{name} crosses VDDD/2 {crossings} times"
                    )
        previous = (when, expected)
    return failures


def test_lockin_expected_order():
    assert [lockin_expected(edge) for edge in range(0, 10)] == [
        (0, 0, 0), (0, 1, 1), (0, 1, 1), (0, 1, 0), (0, 1, 0),
        (0, 1, 1), (0, 1, 1), (0, 1, 0), (0, 1, 0), (0, 1, 1)]
    assert [lockin_expected(edge)[2] for edge in range(9, 17)] == [1, 1, 0, 0, 0, 0, 1, 1]
    assert lockin_expected(17) == (1, 1, 1)
    assert lockin_expected(136) == (15, 1, 1)
    assert lockin_expected(137) == (TRIM, 0, 0)


def test_trimseq_sequence(tmp_path):
    assert shutil.which("iverilog"), "iverilog not found"
    subprocess.run(["make", "-C", str(ROOT), "rtl"], check=True)

    sources, stop, checks = stimulus()
    time, waves = simulate(tmp_path, sources, stop)
    failures = check_waves(time, waves, checks)
    assert not failures, "\n".join(failures)


def test_trimseq_lockin(tmp_path):
    assert shutil.which("iverilog"), "iverilog not found"
    image = tmp_path / "trimseq_lockin.vvp"
    overrides = [f"-Ptrimseq.{name}={value}" for name, value in LOCKIN_PARAMETERS.items()]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "trimseq", *overrides, "-o", str(image),
                    str(ROOT / "rtl/trimseq.sv")], check=True)

    sources, stop, checks = lockin_stimulus()
    time, waves = simulate(tmp_path, sources, stop, image)
    failures = check_waves(time, waves, checks)
    assert not failures, "\n".join(failures)
