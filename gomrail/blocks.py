import functools
import math
import os
import pathlib
import re
import subprocess
from dataclasses import dataclass, fields

import numpy as np

from gomrail import MeasureError
from gomrail.netlist import deck_parameters

ROOT = pathlib.Path(__file__).resolve().parent.parent
MACRO = ROOT / "cells" / "gomrail.spice"
TLP_DECK = ROOT / "benches" / "tlp.sp"
HBM_DECK = ROOT / "benches" / "hbm.sp"
CELLS_INCLUDE = re.compile(r"^\.include\s+\S*gomrail\.spice\s*$", re.IGNORECASE | re.MULTILINE)

LEAK_TEMPS = (0, 27, 55, 85)  # C
CLAMP_VOLTS = (0.0, 15.0, 0.125)  # V, start, stop and step for VDDH and for DRV, enough for 8 kV
DRIVER_LAG = (0.0, 2.0, 0.025)
RAMPS = (10e-6, 5e-6, 2e-6)  # s, transistor ramps of the macro
STRESS_RAMPS = 2  # the first ones, which must not fire the clamp at any corner
RAMP_HOLD = 2e-6
HBM_PEAK_CURRENT = 1.3  # A, the peak of a 2 kV discharge, at which the rail limits are set
TRIGGER_END = 60e-9


class SimulationError(MeasureError):
    pass


# HBM TESTER

@dataclass(frozen=True)
class Tester:
    c_hbm: float  # F
    l_hbm: float  # H
    r_hbm: float  # Ohm
    volts_per_kv: float  # charge per kV of the named level
    amps_per_kv: float  # peak current per kV that the bench must deliver
    r_bus: float  # Ohm, pad to VDDH


@functools.cache
def tester(deck=HBM_DECK):
    """The HBM tester and bus, as the hbm bench sets them."""
    return Tester(**deck_parameters(deck, tuple(field.name for field in fields(Tester))))


# DECK TEXT

def macro_text():
    """The macro's own subcircuit, without the includes of its cells."""
    lines = MACRO.read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include")) + "\n"


def preamble(header, netlist, macro=True):
    lines = ["* gomrail.model block simulation", f".include {header}", f".include {netlist}"]
    if macro:
        lines.append(".include macro.spice")
    return "\n".join(lines) + "\n"


def from_bench(bench, header, netlist, params=None, extra=""):
    """A bench deck with its cell include replaced, some .param values changed and lines added before .endc."""
    text = pathlib.Path(bench).read_text()
    title, _, body = text.partition("\n")
    body, count = CELLS_INCLUDE.subn(lambda _: f".include {header}\n.include {netlist}\n.include macro.spice", body)
    if count != 1:
        raise SimulationError(f"{bench} does not include the cells exactly once")
    for name, value in (params or {}).items():
        pattern = re.compile(rf"^(\.param\b.*?\b{name}\s*=\s*)(\S+)", re.IGNORECASE | re.MULTILINE)
        body, count = pattern.subn(lambda match: match.group(1) + str(value), body)
        if count != 1:
            raise SimulationError(f"{bench} sets .param {name} {count} times, not once")
    if extra:
        body, count = re.subn(r"^\.endc\b", lambda _: extra + ".endc", body, flags=re.IGNORECASE | re.MULTILINE)
        if count != 1:
            raise SimulationError(f"{bench} has {count} .endc lines, not one")
    return f"{title}\n{body}"


def sweep_points(start, stop, step):
    return np.round(np.arange(start, stop + step / 2, step), 9)


def clamp_deck(header, netlist):
    start, stop, step = CLAMP_VOLTS
    return preamble(header, netlist, macro=False) + f"""
* MU's gate on half the rail, as the ladder holds it on an edge
vdd vddh 0 0
vg drv 0 0
emid vmid 0 vddh 0 0.5
xclamp vddh vmid drv 0 gomrail_clamp

* 10 GOhm from every node to ground, because the first operating point at 0 V
* failed gmin and source stepping. With ML at 3600 um, 1 TOhm failed at tt and
* 100 GOhm at ss_rclow, and 10 GOhm converged at all five corners. It takes
* under 1.5 nA at 15 V.
.option rshunt=1e10

.control
set num_threads=1
dc vdd {start} {stop} {step} vg {start} {stop} {step}
let current = -i(vdd)
wrdata clamp_dc.dat current
.endc
.end
"""


def drive_deck(header, netlist):
    start, stop, step = CLAMP_VOLTS
    return preamble(header, netlist, macro=False) + f"""
* DRV held at each voltage, VRC at 0 V as on the first edge of a discharge
vdd vddh 0 0
vg drv 0 0
e23 v23 0 vddh 0 {2 / 3:.9f}
e13 v13 0 vddh 0 {1 / 3:.9f}
emid vmid 0 vddh 0 0.5
xdriver vddh 0 vddh v23 vmid v13 drv 0 gomrail_driver

.control
set num_threads=1
dc vg {start} {stop} {step} vdd {start} {stop} {step}
let current = i(vg)
wrdata drive_dc.dat current
.endc
.end
"""


def transfer_deck(header, netlist, vdd):
    start, stop, step = DRIVER_LAG
    return preamble(header, netlist, macro=False) + f"""
* VRC sits LAG below the rail and the taps at a third and two thirds of it
vdd vddh 0 0
vlag vddh vrc 0
e23 v23 0 vddh 0 {2 / 3:.9f}
e13 v13 0 vddh 0 {1 / 3:.9f}
emid vmid 0 vddh 0 0.5
xdriver vddh vrc vddh v23 vmid v13 drv 0 gomrail_driver

.control
set num_threads=1
dc vdd 0 {vdd:.4f} 0.05 vlag {start} {stop} {step}
wrdata transfer_dc.dat v(drv)
.endc
.end
"""


def coupling_deck(header, netlist, vdd):
    ramp = 1e-6
    return preamble(header, netlist, macro=False) + f"""
* VRC on the rail keeps P1 off, so DRV moves only by the MIM to the rail
vsup vddh 0 pwl(0 0 {ramp:g} {vdd:.4f})
vrc vddh vrc 0
e23 v23 0 vddh 0 {2 / 3:.9f}
e13 v13 0 vddh 0 {1 / 3:.9f}
emid vmid 0 vddh 0 0.5
xdriver vddh vrc vddh v23 vmid v13 drv 0 gomrail_driver
xclamp vddh vmid drv 0 gomrail_clamp

.control
set num_threads=1
tran 5n {4 * ramp:g} 0 5n
wrdata coupling.dat v(vddh) v(drv)
.endc
.end
"""


def detector_deck(header, netlist, vdd):
    ramp = 10e-6
    return preamble(header, netlist, macro=False) + f"""
vsup vddh 0 pwl(0 0 {ramp:g} {vdd:.4f})
xdetect vddh vrc nr1 0 gomrail_detect

.control
set num_threads=1
tran 10n {ramp:g} 0 10n
wrdata detector.dat v(vddh) v(vrc)
.endc
.end
"""


def header_at(header, temp):
    """The corner's header with its .temp line set to temp."""
    text, count = re.subn(r"^\.temp\s+\S+\s*$", f".temp {temp:g}", pathlib.Path(header).read_text(),
                          flags=re.IGNORECASE | re.MULTILINE)
    if count != 1:
        raise SimulationError(f"{header} sets .temp {count} times, not once")
    return text


def leak_deck(header, netlist, vdd, temp):
    # Each temperature is a run of its own, because an operating point that starts from the
    # last one can settle the ladder taps elsewhere, their pA currents being under abstol.
    # At ss and 27 C Newton converges only from the taps' own fractions of the supply and
    # with more than its default 100 iterations.
    return preamble(header, netlist) + f"""
* the leak bench's supply, at the operating point
.option itl1=1000
vsup sup 0 {vdd:.4f}
rsup sup vddh 1
xdut vddh 0 gomrail
.nodeset v(xdut.v13)={vdd / 3:.4f} v(xdut.vmid)={vdd / 2:.4f} v(xdut.v23)={2 * vdd / 3:.4f}
.nodeset v(xdut.xclamp.vx)={vdd / 2:.4f} v(xdut.xdriver.n1)={2 * vdd / 3:.4f} v(xdut.xdriver.n2)={vdd / 3:.4f}
.nodeset v(xdut.vrc)={vdd:.4f} v(xdut.drv)=0

.control
set num_threads=1
op
let leak = -i(vsup)
print leak > leak_{temp}.txt
.endc
.end
"""


def ramp_deck(header, netlist, vdd, ramp):
    end = ramp + RAMP_HOLD
    return preamble(header, netlist) + f"""
* the wake bench's supply, ramped from 0 V
vsup sup 0 pwl(0 0 {ramp:g} {vdd:.4f})
rsup sup vddh 1
xdut vddh 0 gomrail

.control
set num_threads=1
tran 10n {end:g} 0 10n
let rail_a = -i(vsup)
let mu_vds = v(vddh)-v(xdut.xclamp.vx)
wrdata ramp_{ramp * 1e6:g}us.dat rail_a mu_vds v(xdut.xclamp.vx) v(xdut.drv)
.endc
.end
"""


def trigger_deck(header, netlist):
    return preamble(header, netlist) + f"""
* one TLP pulse with a 1 ns rise, for the driver's turn-on
vline src 0 pulse(0 {50 * HBM_PEAK_CURRENT:g} 1n 1n 1n 100n)
rline src nl 50
vsense nl pad 0
rbus pad vddh {tester().r_bus:g}
xdut vddh 0 gomrail

.tran 5p {TRIGGER_END:g} 0 10p uic

.control
set num_threads=1
run
wrdata trigger.dat v(src) v(pad) i(vsense) v(xdut.drv)
.endc
.end
"""


# RUNNING

def run_ngspice(folder, name, text, output, minutes=10):
    """Runs one deck in batch mode and returns the path of the file it must write."""
    folder = pathlib.Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    target = folder / output
    target.unlink(missing_ok=True)
    with open(folder / f"{name}.log", "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=60 * minutes)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{name}: ngspice did not finish in {minutes} minutes") from None
    log_text = (folder / f"{name}.log").read_text(errors="replace")
    fatal = re.search(r"^.*(error|fatal|aborted|timestep too small|transient op started).*$", log_text,
                      re.IGNORECASE | re.MULTILINE)
    if result.returncode != 0 or fatal:
        cause = fatal.group(0).strip() if fatal else f"exit code {result.returncode}"
        raise SimulationError(f"{name}: ngspice failed ({cause}), see {folder / (name + '.log')}")
    if not target.exists() or target.stat().st_size == 0:
        raise SimulationError(f"{name}: ngspice wrote no {output}")
    return target


def read_wrdata(path, vectors):
    """Scale and vectors of a wrdata file, which repeats the scale before every vector."""
    try:
        text = pathlib.Path(path).read_text(errors="replace")
    except OSError as error:
        raise SimulationError(f"cannot read {path}: {error.strerror}") from None
    if not text.strip():
        raise SimulationError(f"{path} holds no data")
    try:
        data = np.loadtxt(text.splitlines(), ndmin=2)
    except ValueError as error:
        raise SimulationError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 2 * vectors or len(data) < 2:
        raise SimulationError(f"{path} holds {data.shape[1]} columns and {len(data)} rows, "
                              f"expected {2 * vectors} columns")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} holds a value that is not finite")
    scale = data[:, 0]
    if any(not np.array_equal(scale, data[:, 2 * index]) for index in range(vectors)):
        raise SimulationError(f"{path} does not repeat one scale for every vector")
    return scale, [data[:, 2 * index + 1] for index in range(vectors)]


def read_printed(path):
    values = {}
    for line in pathlib.Path(path).read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def grid(scale, values, inner, outer):
    """A two-source DC sweep reshaped to [outer, inner]."""
    if len(scale) != len(inner) * len(outer) or not np.allclose(scale[:len(inner)], inner, atol=1e-6):
        raise SimulationError(f"a DC sweep of {len(scale)} points is not {len(outer)} sweeps of {len(inner)}")
    return values.reshape(len(outer), len(inner))


def check_end(time, end, name):
    if time[-1] < end * (1 - 1e-6):
        raise SimulationError(f"{name}: the record ends at {time[-1]:.4g} s, before {end:.4g} s")


def environment():
    names = ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not set; the bench runs under signoff")
    values = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP"):
        try:
            if not math.isfinite(float(values[name])):
                raise ValueError
        except ValueError:
            raise SimulationError(f"{name} is {values[name]!r}, not a number") from None
    for name in ("SIGNOFF_PROCESS", "SIGNOFF_RES", "SIGNOFF_CAP"):
        values[name] = os.environ.get(name, "")
    return values
