import math
import pathlib
import time as clock

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from gomrail import ModelError, blocks, oxide, parameters, tlp
from gomrail.fits import fit_drv_coupling, fit_leakage, fit_trigger
from gomrail.model import (HBM_END, RAMP_CURRENT_LIMIT, RangeError, first_crossing, leakage, model_discharge, ramp_current,
                           shortest_ramp, split_peak)

HBM_RAW = "hbm_tran.raw"  # written by the hbm bench's own control block


def gate_stress(folder, name):
    """Largest gate-oxide voltage of the transistor HBM run NAME, from the raw file that its deck wrote."""
    folder = pathlib.Path(folder)
    raw = folder / f"{name}.raw"
    try:
        (folder / HBM_RAW).replace(raw)
    except FileNotFoundError:
        raise ModelError(f"{name}: ngspice wrote no {HBM_RAW}") from None
    found, _, _ = oxide.measure(folder / f"{name}.sp", raw)

    # Each raw file holds every node, about 100 MB a run, so it is kept only when the measure fails.
    raw.unlink()
    return found.volts


def model_figures(fitted, kv, tag, transistor_peak):
    """The model's figures at one level. Only the judged level (no tag) must stay
    inside the clamp table; a higher one that leaves it is reported as not held."""
    try:
        result = model_discharge(fitted, kv)
    except RangeError as error:
        if not tag:
            raise
        print(f"model at {kv:g} kV: {error}")
        return {f"model_held{tag}": 0.0}
    spike, crest = result.split()
    error_name = "hbm_error_pct" if not tag else f"hbm_error{tag}_pct"
    return {
        f"model_held{tag}": 1.0,
        f"model_peak{tag}_v": result.peak,
        f"model_spike{tag}_v": spike,
        f"model_crest{tag}_v": crest,
        f"model_spike_sets_peak{tag}": float(spike > crest),
        f"model_drv_1v{tag}_ns": first_crossing(result.time, result.gate, 1.0) * 1e9,
        error_name: 100 * abs(result.peak - transistor_peak) / transistor_peak,
    }


def bench(args):
    started = clock.monotonic()
    env = blocks.environment()
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    vdd = float(env["SIGNOFF_VDD"])
    corner = env["SIGNOFF_CORNER"]
    r_bus = blocks.tester().r_bus
    (folder / "macro.spice").write_text(blocks.macro_text())
    run = lambda name, text, output: blocks.run_ngspice(folder, name, text, output)
    figures = {}

    # CLAMP AND DRIVER TABLES
    volts = blocks.sweep_points(*blocks.CLAMP_VOLTS)
    scale, (values,) = blocks.read_wrdata(run("clamp", blocks.clamp_deck(header, netlist), "clamp_dc.dat"), 1)
    clamp_table = blocks.grid(scale, values, volts, volts).T  # [rail, gate]
    scale, (values,) = blocks.read_wrdata(run("drive", blocks.drive_deck(header, netlist), "drive_dc.dat"), 1)
    drive_table = blocks.grid(scale, values, volts, volts)  # [rail, gate]

    # STEPPED TLP
    tlp_text = blocks.from_bench(blocks.TLP_DECK, header, netlist)
    pulses, summary = tlp.analyse(run("tlp", tlp_text, "tlp.dat"), args.pulses)
    figures["tlp_v_1p3a_v"] = summary["v_1p3a_v"]
    fitted_points = tlp.fitted(pulses)
    figures["tlp_fit_points"] = len(fitted_points["current_a"])

    # TRIGGER
    trigger_time, (_, pad, current, gate) = blocks.read_wrdata(
        run("trigger", blocks.trigger_deck(header, netlist), "trigger.dat"), 4)
    blocks.check_end(trigger_time, blocks.TRIGGER_END, "trigger")
    drive_interpolator = RegularGridInterpolator((volts, volts), drive_table)
    drive = lambda rail, gate: drive_interpolator((min(max(rail, 0), volts[-1]), min(max(gate, 0), volts[-1])))
    c_rail, coupling, c_gate, trigger_rms = fit_trigger(trigger_time, pad - r_bus * current, current, gate, drive)
    figures.update(c_rail_pf=c_rail * 1e12, coupling=coupling, c_gate_pf=c_gate * 1e12, trigger_fit_rms_v=trigger_rms)

    # LEAKAGE
    leak_currents = []
    for temp in blocks.LEAK_TEMPS:
        (folder / f"header_{temp}.spice").write_text(blocks.header_at(header, temp))
        printed = blocks.read_printed(run(f"leak_{temp}", blocks.leak_deck(f"header_{temp}.spice", netlist, vdd, temp),
                                          f"leak_{temp}.txt"))
        if "leak" not in printed:
            raise ModelError(f"the leakage run at {temp} C printed no current")
        leak_currents.append(printed["leak"])
    prefactor, exponent, activation, leak_error = fit_leakage(blocks.LEAK_TEMPS, leak_currents)
    figures["leak_fit_error_pct"] = 100 * leak_error

    # RAMP BLOCKS
    detector_time, (rail, vrc) = blocks.read_wrdata(run("detector", blocks.detector_deck(header, netlist, vdd),
                                                        "detector.dat"), 2)
    blocks.check_end(detector_time, 10e-6, "detector")
    rc = float(rail[-1] - vrc[-1]) / (vdd / 10e-6)
    lags = blocks.sweep_points(*blocks.DRIVER_LAG)
    rails = blocks.sweep_points(0.0, vdd, 0.05)
    scale, (values,) = blocks.read_wrdata(run("transfer", blocks.transfer_deck(header, netlist, vdd),
                                              "transfer_dc.dat"), 1)
    transfer_table = blocks.grid(scale, values, rails, lags).T  # [rail, lag]
    coupling_time, (rail, drv) = blocks.read_wrdata(run("coupling", blocks.coupling_deck(header, netlist, vdd),
                                                        "coupling.dat"), 2)
    blocks.check_end(coupling_time, 4e-6, "coupling")
    drv_gain, drv_tau = fit_drv_coupling(coupling_time, rail, drv, 1e-6)
    figures.update(detector_rc_us=rc * 1e6, drv_coupling_v_per_v_us=drv_gain * 1e6)

    ramp_volts = []
    ramp_currents = []
    for ramp in blocks.RAMPS:
        name = f"ramp_{ramp * 1e6:g}us"
        ramp_time, (rail_current, mu_vds, vx, _) = blocks.read_wrdata(
            run(name, blocks.ramp_deck(header, netlist, vdd, ramp), f"{name}.dat"), 4)
        blocks.check_end(ramp_time, ramp + blocks.RAMP_HOLD, name)
        ramp_volts.append(max(float(mu_vds.max()), float(vx.max())))
        ramp_currents.append(float(rail_current.max()))
    stress_count = blocks.STRESS_RAMPS
    if max(ramp_currents[:stress_count]) > RAMP_CURRENT_LIMIT:
        raise ModelError(f"the clamp fires on a {blocks.RAMPS[stress_count - 1] * 1e6:g} us ramp, "
                         f"so the device voltage has no line to follow")

    # TRANSISTOR HBM
    # Every run writes the same raw file, so each is measured before the next starts.
    transistor = {}
    gate_stresses = {}
    for kv in args.kv:
        name = f"hbm_{kv:g}kv"
        text = blocks.from_bench(blocks.HBM_DECK, header, netlist, {"kv": f"{kv:g}"},
                                 f"wrdata {name}.dat v(pad) i(vsense) v(xdut.drv)\n")
        (folder / HBM_RAW).unlink(missing_ok=True)
        hbm_time, (hbm_pad, hbm_current, hbm_drv) = blocks.read_wrdata(run(name, text, f"{name}.dat"), 3)
        blocks.check_end(hbm_time, HBM_END, name)
        transistor[kv] = (hbm_time, hbm_pad, hbm_current, hbm_drv)
        gate_stresses[kv] = gate_stress(folder, name)

    # PARAMETERS
    data = {
        "corner": corner, "process": env["SIGNOFF_PROCESS"], "res": env["SIGNOFF_RES"], "cap": env["SIGNOFF_CAP"],
        "vdd_v": vdd, "temp_c": float(env["SIGNOFF_TEMP"]),
        "table_v": volts.tolist(), "clamp_a": clamp_table.tolist(), "drive_a": drive_table.tolist(),
        "tlp": fitted_points,
        "c_rail_f": c_rail, "coupling": coupling, "c_gate_f": c_gate,
        "leak": {"temps_c": list(blocks.LEAK_TEMPS), "current_a": leak_currents,
                 "prefactor_a": prefactor, "exponent": exponent, "activation_ev": activation},
        "detector_rc_s": rc,
        "transfer": {"vdd_v": rails.tolist(), "lag_v": lags.tolist(), "drv_v": transfer_table.tolist()},
        "drv_coupling": {"gain_s": drv_gain, "tau_s": drv_tau},
        "stress": {"ramp_s": list(blocks.RAMPS[:stress_count]), "device_v": ramp_volts[:stress_count]},
        "transistor_ramp": {"ramp_s": list(blocks.RAMPS), "rail_a": ramp_currents, "device_v": ramp_volts},
        "transistor_peak_v": {f"{kv:g}": float(record[1].max()) for kv, record in transistor.items()},
    }
    fitted = parameters.Parameters(data, "the fitted parameters")

    # MODEL AGAINST TRANSISTORS
    for kv, (hbm_time, hbm_pad, hbm_current, hbm_drv) in transistor.items():
        tag = "" if kv == args.kv[0] else f"_{kv:g}kv"
        spike, crest = split_peak(hbm_time, hbm_pad, hbm_current)
        figures[f"transistor_peak{tag}_v"] = float(hbm_pad.max())
        figures[f"transistor_spike{tag}_v"] = spike
        figures[f"transistor_crest{tag}_v"] = crest
        figures[f"transistor_spike_sets_peak{tag}"] = float(spike > crest)
        figures[f"transistor_drv_1v{tag}_ns"] = first_crossing(hbm_time, hbm_drv, 1.0) * 1e9
        figures[f"transistor_gate_stress{tag}_v"] = gate_stresses[kv]

        figures.update(model_figures(fitted, kv, tag, float(hbm_pad.max())))

    figures["leak_model_ua"] = float(leakage(fitted, fitted.temp)) * 1e6
    figures["leak_transistor_ua"] = float(np.interp(fitted.temp, blocks.LEAK_TEMPS, leak_currents)) * 1e6
    for ramp, measured in zip(blocks.RAMPS, ramp_currents):
        figures[f"ramp_{ramp * 1e6:g}us_model_ma"] = ramp_current(fitted, ramp) * 1e3
        figures[f"ramp_{ramp * 1e6:g}us_transistor_ma"] = measured * 1e3
    figures["shortest_ramp_us"] = shortest_ramp(fitted) * 1e6

    # OUTPUT
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ModelError(f"{name} came out as {value}")
    parameters.save(data, folder / "model.json", parameters.PARAMETER_DIR / f"{corner}.json")
    figures["bench_s"] = clock.monotonic() - started
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
