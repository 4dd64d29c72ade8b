import math
import pathlib
import re
import sys
import time as clock

import numpy as np
from scipy.integrate import solve_ivp

from gomrail import MeasureError, ModelError, blocks, tlp
from gomrail.model import HBM_END
from gomrail.netlist import deck_parameters

PAD_DECK = blocks.ROOT / "benches" / "pad.sp"
SERIES = "build/pex/gomrail_pad.series.spice"  # the pad deck's include, from the project's root
PAD_INCLUDE = re.compile(r"^\.include\s+\S*gomrail_pad\.spice\s*$", re.IGNORECASE | re.MULTILINE)
DIODE_TOP = 1.5  # A, top of each diode's sweep
DIODE_STEP = 0.005  # A
TLP_PULSES = 10


# PATH CURVES

def rising_curve(currents, volts, top, name):
    """A current against voltage curve that starts at 0 A and reaches top, as two arrays."""
    currents = np.asarray(currents, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if currents.ndim != 1 or currents.shape != volts.shape or len(currents) < 2:
        raise ModelError(f"{name} is not a curve of two or more points")
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(volts))):
        raise ModelError(f"{name} holds a value that is not finite")
    if np.any(np.diff(currents) <= 0) or np.any(np.diff(volts) < 0):
        raise ModelError(f"{name} does not rise in current and voltage")
    if currents[0] > 0 or currents[-1] < top:
        raise ModelError(f"{name} spans {currents[0]:.3g} to {currents[-1]:.3g} A, not 0 to {top:g} A")
    return currents, volts


def rail_curve(found):
    """The rail's quasi-static pad voltage against current, behind its 0.5 Ohm bus, from the stepped TLP.

    The TLP points above the hold's knee are the ones that the rail's model is fitted to.
    0 V at 0 A is put in front, because the clamp holds nothing before it conducts.
    """
    kept = tlp.fitted(found)
    currents = np.concatenate([[0.0], kept["current_a"]])
    volts = np.concatenate([[0.0], kept["pad_v"]])
    return rising_curve(currents, volts, blocks.HBM_PEAK_CURRENT, "the rail's TLP curve")


def path_voltage(current, rail, diode, series):
    """Pad voltage of PS or ND at a discharge current: the rail, the diode's junction and the series resistance.

        V_pad(I) = V_rail(I) + V_diode(I) + R_series I
    """
    current = np.asarray(current, dtype=float)
    top = min(rail[0][-1], diode[0][-1])
    if np.any(current < 0) or np.any(current > top):
        raise ModelError(f"the discharge reaches {float(np.max(current)):.3g} A, past the {top:.3g} A of the curves")
    return np.interp(current, *rail) + np.interp(current, *diode) + series * current


# HBM THROUGH A PAD PATH

def pad_discharge(kv, load, end=HBM_END):
    """The hbm bench's tester into a load that holds load(I) at current I.

        C_h dVc/dt = -I
        L dI/dt    = Vc - R I - load(I)

    The rail's capacitance and its turn-on are left out, because the peak falls at the current's crest.
    """
    network = blocks.tester()
    charge = kv * network.volts_per_kv

    def slopes(_, state):
        v_cap, current = state
        held = float(load(max(current, 0.0)))
        return [-current / network.c_hbm, (v_cap - network.r_hbm * current - held) / network.l_hbm]

    result = solve_ivp(slopes, (0.0, end), [charge, 0.0], method="LSODA", rtol=1e-7, atol=[1e-3, 1e-9],
                       max_step=0.5e-9)
    if not result.success:
        raise ModelError(f"the pad discharge at {kv:g} kV failed: {result.message}")
    current = np.maximum(result.y[1], 0.0)
    return result.t, current, load(current)


def error_pct(model, transistor):
    if not (math.isfinite(model) and math.isfinite(transistor)) or transistor <= 0:
        raise ModelError(f"cannot compare a model peak of {model} V with a transistor peak of {transistor} V")
    return 100 * abs(model - transistor) / transistor


# DECKS

def diode_deck(header, netlist, name):
    """A DC current sweep of one diode of gomrail_pad, the other shorted by tying its pins together."""
    if name == "dup":
        circuit = "xpad pad 0 pad gomrail_pad\nisweep 0 pad 0"
    else:
        circuit = "xpad pad pad 0 gomrail_pad\nisweep pad 0 0"
    sign = "" if name == "dup" else "-"
    return f"""* gomrail.pad_model {name} sweep
.include {header}
.include {netlist}

{circuit}

.control
set num_threads=1
dc isweep 0 {DIODE_TOP:g} {DIODE_STEP:g}
let drop = {sign}v(pad)
wrdata {name}_dc.dat drop
.endc
.end
"""


def pad_bench_deck(header, netlist, output):
    """The pad bench at PS with the estimate, writing the pad against VSS and the tester current."""
    text = PAD_DECK.read_text()
    title, _, body = text.partition("\n")
    body, count = PAD_INCLUDE.subn(lambda _: f".include {header}\n.include {netlist}", body)
    if count != 1:
        raise blocks.SimulationError(f"{PAD_DECK} does not include gomrail_pad exactly once")
    body, count = re.subn(rf"^\.include\s+{re.escape(SERIES)}\s*$", lambda _: f".include {blocks.ROOT / SERIES}", body,
                          flags=re.MULTILINE | re.IGNORECASE)
    if count != 1:
        raise blocks.SimulationError(f"{PAD_DECK} does not include {SERIES} exactly once")
    body, count = re.subn(r"^write pad_tran\.raw\s*$", "", body, flags=re.MULTILINE)
    if count != 1:
        raise blocks.SimulationError(f"{PAD_DECK} does not write its raw file exactly once")
    body, count = re.subn(r"^\.endc\b", lambda _: f"wrdata {output} across current_magnitude\n.endc", body,
                          flags=re.MULTILINE)
    if count != 1:
        raise blocks.SimulationError(f"{PAD_DECK} has {count} .endc lines, not one")
    body, count = re.subn(r"^\.tran\b", lambda _: ".param path=1 est=1 pads=1 kv=2\n.tran", body, flags=re.MULTILINE)
    if count != 1:
        raise blocks.SimulationError(f"{PAD_DECK} has {count} .tran lines, not one")
    return f"{title}\n{body}"


def tlp_deck(header, netlist):
    text = blocks.TLP_DECK.read_text()
    title, _, body = text.partition("\n")
    body, count = blocks.CELLS_INCLUDE.subn(lambda _: f".include {header}\n.include {netlist}", body)
    if count != 1:
        raise blocks.SimulationError(f"{blocks.TLP_DECK} does not include the cells exactly once")
    return f"{title}\n{body}"


# BENCH

def bench():
    started = clock.monotonic()
    env = blocks.environment()
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    run = lambda name, text, output: blocks.run_ngspice(folder, name, text, output)
    wiring = deck_parameters(PAD_DECK, ("r_wire",)) | deck_parameters(blocks.ROOT / SERIES, ("r_dup", "r_ddn"))
    figures = {}

    # DIODES
    diodes = {}
    for name in ("dup", "ddn"):
        currents, (drops,) = blocks.read_wrdata(run(name, diode_deck(header, netlist, name), f"{name}_dc.dat"), 1)
        diodes[name] = rising_curve(currents, drops, DIODE_TOP, f"the {name} sweep")
        figures[f"{name}_1p3a_v"] = float(np.interp(blocks.HBM_PEAK_CURRENT, *diodes[name]))

    # RAIL
    found, _ = tlp.analyse(run("tlp", tlp_deck(header, netlist), "tlp.dat"), TLP_PULSES)
    rail = rail_curve(found)
    figures["rail_1p3a_v"] = float(np.interp(blocks.HBM_PEAK_CURRENT, *rail))

    # MODEL
    for path, diode, resistor in (("ps", "dup", "r_dup"), ("nd", "ddn", "r_ddn")):
        series = wiring[resistor] + 2 * wiring["r_wire"]
        _, current, pad = pad_discharge(2.0, lambda i: path_voltage(i, rail, diodes[diode], series))
        figures[f"model_{path}_peak_v"] = float(pad.max())
        figures[f"model_{path}_current_a"] = float(current.max())

    # TRANSISTORS
    times, (across, current) = blocks.read_wrdata(run("pad_ps", pad_bench_deck(header, netlist, "pad_ps.dat"),
                                                      "pad_ps.dat"), 2)
    blocks.check_end(times, HBM_END, "pad_ps")
    figures["transistor_ps_peak_v"] = float(np.abs(across).max())
    figures["transistor_ps_current_a"] = float(current.max())
    figures["ps_error_pct"] = error_pct(figures["model_ps_peak_v"], figures["transistor_ps_peak_v"])

    for name, value in figures.items():
        if not math.isfinite(value):
            raise ModelError(f"{name} came out as {value}")
    figures["bench_s"] = clock.monotonic() - started
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main():
    try:
        return bench()
    except MeasureError as error:
        print(f"gomrail.pad_model: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
