"""VREF of the Brokaw core against temperature, code and heating, as in model/syltrimref.va."""

from __future__ import annotations

import json
import math
from dataclasses import asdict, dataclass, fields, replace
from pathlib import Path
from typing import Iterable, Sequence

import numpy as np
from scipy.optimize import least_squares

from .measure import box_tempco_ppm
from .procedure import CODES, ImplausibleReadings, choose_code

# OpenVAF's P_K and P_Q, older than the 2019 SI values
BOLTZMANN = 1.3806503e-23
CHARGE = 1.602176462e-19
CELSIUS = 273.15

# units of ip/core.spice and ip/bias.spice
SEGMENTS = 71
R1_SEGMENTS = 18
DIVIDER = 20 / 23

# the parameters that the fit moves; the others are held at the design's or the kit's values
FITTED = ("vg0", "vbe_ref", "xti", "nf", "tnf", "rswitch", "tcswitch")


@dataclass(frozen=True)
class Parameters:
    vg0: float = 1.17
    vbe_ref: float = 0.65
    tref: float = 25.0
    xti: float = 3.0
    nf: float = 1.0
    tnf: float = 0.0
    r1: float = R1_SEGMENTS * 1.43e3
    rseg: float = 1.43e3
    segments: int = SEGMENTS
    rswitch: float = 100.0
    tcswitch: float = 0.0
    tc1: float = 170e-6
    tc2: float = 0.4e-6
    k_div: float = DIVIDER
    rise: float = 15.0

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"parameter {field.name} is not a finite number: {value!r}")
        if int(self.segments) != self.segments or self.segments < CODES:
            raise ValueError(f"segments must be a whole number of at least {CODES}, got {self.segments}")
        for name in ("vg0", "vbe_ref", "r1", "rseg", "k_div"):
            if getattr(self, name) <= 0:
                raise ValueError(f"parameter {name} must be positive, got {getattr(self, name)}")
        if self.rswitch < 0 or self.rise < 0 or self.k_div > 1:
            raise ValueError("rswitch and rise must not be negative, and k_div must not exceed 1")


def _codes(code) -> np.ndarray:
    array = np.asarray(code)
    if array.dtype.kind not in "iu" or np.any(array < 0) or np.any(array >= CODES):
        raise ValueError(f"codes must be whole numbers from 0 to {CODES - 1}, got {code!r}")
    return array


def vref(parameters: Parameters, temperature, code, heated=False):
    """VREF in volts at ambient temperature(s) in C and code(s), broadcast together."""
    p = parameters
    k = _codes(code)
    ambient = np.asarray(temperature, dtype=float) + CELSIUS
    core = ambient + (p.rise if heated else 0.0)
    t0 = p.tref + CELSIUS
    vt = BOLTZMANN * core / CHARGE
    vt0 = BOLTZMANN * t0 / CHARGE

    # R2 of the code: tap k shorts the k lowest segments through its switch, which is not heated
    scale = 1 + p.tc1 * (core - t0) + p.tc2 * (core - t0) ** 2
    r1 = p.r1 * scale
    segment = p.rseg * scale
    switch = p.rswitch * (1 + p.tcswitch * (ambient - t0))
    shorted = np.where(k > 0, k * segment * switch / np.maximum(k * segment + switch, 1e-300), 0.0)
    r2 = (p.segments - k) * segment + shorted

    # VBE1 with the collector current NF VT ln 8 / R1
    nf = p.nf * (1 + p.tnf * (core - t0))
    ic_ratio = (nf * vt) / (p.nf * vt0) / scale
    vbe1 = (p.vg0 * (1 - core / t0) + p.vbe_ref * core / t0
            - p.xti * vt * np.log(core / t0) + vt * np.log(ic_ratio))

    vb = vbe1 + 2 * (r2 / r1) * nf * vt * math.log(8.0)
    return vb / p.k_div


def _grid(temperatures, volts):
    t = np.asarray(temperatures, dtype=float)
    v = np.asarray(volts, dtype=float)
    if t.ndim != 1 or t.size < 3 or not np.all(np.isfinite(t)):
        raise ValueError("the fit needs at least three finite temperatures")
    if v.shape != (CODES, t.size) or not np.all(np.isfinite(v)):
        raise ValueError(f"VREF must be {CODES} codes by {t.size} temperatures of finite values, "
                         f"got shape {v.shape}")
    return t, v


@dataclass(frozen=True)
class Fit:
    parameters: Parameters
    worst_mv: float
    rms_mv: float
    points: int


def fit(temperatures: Sequence[float], volts, start: Parameters | None = None,
        codes: Iterable[int] | None = None, fitted: Sequence[str] = FITTED) -> Fit:
    """Least-squares fit of the fitted parameters to VREF[code][temperature], heater off.

    codes limits the fit to some rows (all 16 by default). Raises when the fit does not converge."""
    t, v = _grid(temperatures, volts)
    rows = sorted(set(range(CODES) if codes is None else codes))
    if not rows or any(code not in range(CODES) for code in rows):
        raise ValueError(f"codes to fit must lie in 0 to {CODES - 1}, got {rows}")
    start = start or Parameters()
    unknown = set(fitted) - {field.name for field in fields(Parameters)}
    if unknown:
        raise ValueError(f"unknown parameters to fit: {sorted(unknown)}")

    code_grid, temperature_grid = np.meshgrid(np.array(rows), t, indexing="ij")
    target = v[rows]
    # scaled so that every unknown starts near one
    scales = np.array([abs(getattr(start, name)) or 1.0 for name in fitted])
    scales = np.where(np.isin(np.array(fitted), ["tcswitch", "tnf"]), 1e-3, scales)

    def trial(x):
        return replace(start, **{name: float(value) for name, value in zip(fitted, x * scales)})

    def residual(x):
        return (vref(trial(x), temperature_grid, code_grid) - target).ravel()

    x0 = np.array([getattr(start, name) for name in fitted]) / scales
    result = least_squares(residual, x0, method="lm", xtol=1e-12, ftol=1e-14, gtol=1e-14, max_nfev=20000)
    if not result.success or not np.all(np.isfinite(result.x)):
        raise ValueError(f"the fit did not converge: {result.message}")
    try:
        parameters = trial(result.x)
    except ValueError as error:
        raise ValueError(f"the fit left the parameters' range: {error}") from None
    error = residual(result.x)
    return Fit(parameters, float(1e3 * np.max(np.abs(error))), float(1e3 * np.sqrt(np.mean(error ** 2))),
               error.size)


def worst_error_mv(parameters: Parameters, temperatures, volts) -> float:
    """Largest |model - volts| in mV over every code and temperature of the grid."""
    t, v = _grid(temperatures, volts)
    code_grid, temperature_grid = np.meshgrid(np.arange(CODES), t, indexing="ij")
    return float(1e3 * np.max(np.abs(vref(parameters, temperature_grid, code_grid) - v)))


# parameter files

def to_json(parameters: Parameters, corner: str, command: str) -> str:
    record = {"generated": f"by {command}; do not edit", "corner": corner}
    record.update(asdict(parameters))
    return json.dumps(record, indent=2) + "\n"


def from_json(text: str) -> tuple[str, Parameters]:
    try:
        record = json.loads(text)
    except json.JSONDecodeError as error:
        raise ValueError(f"the parameter file is not JSON: {error}") from None
    if not isinstance(record, dict) or "generated" not in record or "corner" not in record:
        raise ValueError("the parameter file has no 'generated' and 'corner' keys")
    names = {field.name for field in fields(Parameters)}
    missing = names - set(record)
    extra = set(record) - names - {"generated", "corner"}
    if missing or extra:
        raise ValueError(f"the parameter file lacks {sorted(missing)} and has unknown {sorted(extra)}")
    return record["corner"], Parameters(**{name: record[name] for name in names})


def read_parameters(path) -> tuple[str, Parameters]:
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} does not exist")
    return from_json(path.read_text())


SYSTEMVERILOG_NAMES = {
    "vg0": "VG0", "vbe_ref": "VBE_REF", "tref": "TREF", "xti": "XTI", "nf": "NF", "tnf": "TNF",
    "r1": "R1", "rseg": "RSEG", "segments": "SEGMENTS", "rswitch": "RSWITCH", "tcswitch": "TCSWITCH",
    "tc1": "TC1", "tc2": "TC2", "k_div": "K_DIV", "rise": "RISE",
}


def systemverilog(parameters: Parameters, corner: str, command: str) -> str:
    """`parameter real` lines for a real-valued model in a SystemVerilog testbench."""
    lines = [f"// generated by {command}, the {corner} fit; do not edit"]
    for name, label in SYSTEMVERILOG_NAMES.items():
        lines.append(f"parameter real SYLTRIMREF_{label} = {float(getattr(parameters, name)):.10g};")
    return "\n".join(lines) + "\n"


def spice_parameters(parameters: Parameters) -> str:
    """The instance parameters of the compiled model, for an ngspice .model line."""
    return " ".join(f"{field.name}={getattr(parameters, field.name):.12g}" for field in fields(Parameters))


# trim on the model

@dataclass(frozen=True)
class Prediction:
    code: int
    best_code: int
    tempco_ppm: float
    best_tempco_ppm: float
    vref_v: float


TEMPERATURES = np.arange(-20.0, 86.0, 5.0)


def predict_trim(parameters: Parameters, trim_temperature: float = 25.0) -> Prediction:
    """The procedure's code from the model's heater-off and heater-on readings, and its tempco."""
    codes = np.arange(CODES)
    off = vref(parameters, trim_temperature, codes)
    on = vref(parameters, trim_temperature, codes, heated=True)
    try:
        result = choose_code(list(map(float, off)), list(map(float, on)))
    except ImplausibleReadings as error:
        raise ValueError(f"the procedure refused the model's readings: {error}") from None
    table = vref(parameters, TEMPERATURES[None, :], codes[:, None])
    tempcos = [box_tempco_ppm(TEMPERATURES, row) for row in table]
    best = int(np.argmin(tempcos))
    return Prediction(result.code, best, tempcos[result.code], tempcos[best], float(off[result.code]))
