#!/usr/bin/env python3
"""Model bench: block simulations at one corner, the model fitted to them, and the amplifier's own staircase."""

import csv
import json
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import numpy as np

from model import behaviour, blocks, ofdm, staircase
from model.behaviour import Amplifier, ModelError, wave, wave_dbm
from model.simulate import DECKS, Run, SimulationError, stop
from pa.measure import MeasureError, p1db, report

FREQUENCY = blocks.FREQUENCY
BACKOFF_DB = 6.0
DROP_INPUT_DBM = 0.0
BLOCK_CAPACITOR = 1e-9


def environment():
    values = {}
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(key, "")
        if not value or not os.path.exists(value):
            raise SimulationError(f"{key} is not set or names nothing ({value!r})")
        values[key] = Path(value)
    return values["SIGNOFF_DIR"], values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"]


def port_elements(ports):
    """Source and load of the stage deck for the branch impedances, each behind an ideal DC block."""
    omega = 2 * math.pi * FREQUENCY
    block = 1 / (1j * omega * BLOCK_CAPACITOR)
    lines = [f"* source {ports.source.real:.3f}{ports.source.imag:+.3f}j ohm, "
             f"load {ports.load.real:.3f}{ports.load.imag:+.3f}j ohm at {FREQUENCY / 1e9:g} GHz",
             f".param vsrc_0dbm={2 * math.sqrt(2 * ports.source.real * 1e-3):.9g}",
             f"Rsource src drive {ports.source.real:.9g}"]
    reactance = ports.source.imag - block.imag
    if reactance > 0:
        lines.append(f"Lsource drive port {reactance / omega:.9g}")
    else:
        lines.append(f"Csource drive port {-1 / (omega * reactance):.9g}")
    lines.append(f"Cblock_in port IN {BLOCK_CAPACITOR:g}")

    admittance = 1 / (ports.load - block)
    lines += [f"Cblock_out INA load {BLOCK_CAPACITOR:g}", f"Rload load VSS {1 / admittance.real:.9g}"]
    if admittance.imag > 0:
        lines.append(f"Cload load VSS {admittance.imag / omega:.9g}")
    else:
        lines.append(f"Lload load VSS {-1 / (omega * admittance.imag):.9g}")
    return "\n".join(lines) + "\n"


def simulate(folder, header, netlist):
    """Runs the block decks beside the amplifier's staircase, two ngspice processes at most."""
    amplifier_steps = staircase.amplifier_steps()
    amplifier = Run("amplifier", folder, header, netlist,
                    {"STAIRCASE": staircase.deck_text(amplifier_steps)}).start()
    runs = [amplifier]
    try:
        dividers = Run("dividers", folder, header, netlist).start().wait()
        runs.append(dividers)
        splitter, combiner = blocks.read_dividers(dividers.output)
        ports = behaviour.branch_ports(splitter, combiner, FREQUENCY)

        small_signal = {}
        for state in ("enabled", "disabled"):
            run = Run(f"stage_{state}", folder, header, netlist,
                      {"STATE": DECKS / f"stage_{state}.inc"}, template="stage_small")
            runs.append(run.start().wait())
            small_signal[state] = blocks.read_two_port(run.output, blocks.STAGE_Z0, f"{state} stage")

        # the stage sees the amplifier's steps less the splitter's loss to one branch
        split = behaviour.renormalized(behaviour.at_frequency(splitter, FREQUENCY),
                                       [50, np.conj(ports.source), np.conj(ports.source)]).s[0]
        splitter_loss_db = -20 * math.log10(abs(split[1, 0]))
        stage_steps = staircase.stage_steps(splitter_loss_db)
        stage_run = Run("stage", folder, header, netlist,
                        {"STAIRCASE": staircase.deck_text(stage_steps), "PORTS": port_elements(ports)})
        runs.append(stage_run.start().wait())

        detector_steps = staircase.detector_steps()
        detector_run = Run("detector", folder, header, netlist,
                           {"STAIRCASE": staircase.deck_text(detector_steps)})
        runs.append(detector_run.start().wait())
        amplifier.wait()
    except BaseException:
        stop(runs)
        raise

    return {
        "splitter": splitter, "combiner": combiner, "ports": ports, **small_signal,
        "stage": blocks.read_stage(stage_run.output, stage_steps, ports),
        "detector": blocks.read_detector(detector_run.output, detector_steps),
        "amplifier": blocks.read_amplifier(amplifier.output, amplifier_steps),
        "runs": runs,
    }


def write_csv(path, header, columns):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        for row in zip(*columns):
            writer.writerow([f"{value:.6g}" for value in row])


def reflection_at(stage_data):
    """Input reflection of a working stage against its input wave, interpolated between steps."""
    drive = wave(stage_data["input_dbm"])
    reflection = stage_data["reflection"]

    def at(amplitude):
        return np.interp(amplitude, drive, reflection.real) + 1j * np.interp(amplitude, drive, reflection.imag)
    return at


def predict(results, folder):
    stage_data, amplifier_data, detector_data = results["stage"], results["amplifier"], results["detector"]
    stage = behaviour.fit_stage(stage_data["input_dbm"], stage_data["output_dbm"], stage_data["phase_deg"])
    model = Amplifier(stage, results["splitter"], results["combiner"], FREQUENCY,
                      disabled=results["disabled"], enabled=results["enabled"],
                      input_reflection=reflection_at(stage_data))
    law = behaviour.fit_detector(detector_data["output_dbm"], detector_data["level_v"])

    # compression at the transistor staircase's own input steps
    input_dbm = amplifier_data["input_dbm"]
    model_output, model_phase = model.compression(input_dbm)
    model_p1db, _ = p1db(input_dbm, model_output)
    transistor_p1db, _ = p1db(input_dbm, amplifier_data["output_dbm"])

    # one branch disabled at 0 dBm in
    drive = wave(DROP_INPUT_DBM)
    both = float(wave_dbm(model.output(drive)))
    drops, detector_drops = [], []
    for branch in "ab":
        alone = float(wave_dbm(model.output_disabled(drive, branch)))
        drops.append(both - alone)
        detector_drops.append(100 * (1 - float(law(alone)) / float(law(both))))

    # detector reading at the 0 dBm step of the transistor staircase
    step = int(np.argmin(np.abs(input_dbm - DROP_INPUT_DBM)))
    model_level = float(law(model_output[step]))
    transistor_level = float(amplifier_data["level_v"][step])

    # OFDM burst at 6 dB below the model's own output P1dB (mean output power)
    burst = ofdm.Burst()
    evm, scale = ofdm.burst_evm(model.transfer, behaviour.watts(model_p1db - BACKOFF_DB), burst)

    # stage model against the stage staircase
    stage_model = stage(wave(stage_data["input_dbm"]))
    stage_model_dbm = wave_dbm(stage_model)
    stage_model_phase = np.degrees(np.angle(stage_model))
    stage_phase = stage_data["phase_deg"]
    stage_model_phase = stage_model_phase + 360 * np.round((stage_phase - stage_model_phase) / 360)

    write_csv(folder / "model_stage.csv",
              ["input_dbm", "output_dbm", "gain_db", "phase_deg", "model_output_dbm", "model_phase_deg"],
              [stage_data["input_dbm"], stage_data["output_dbm"], stage_data["output_dbm"] - stage_data["input_dbm"],
               stage_phase, stage_model_dbm, stage_model_phase])
    amplifier_phase = amplifier_data["phase_deg"]
    model_phase = model_phase + 360 * np.round((amplifier_phase - model_phase) / 360)
    write_csv(folder / "model_amplifier.csv",
              ["input_dbm", "output_dbm", "phase_deg", "model_output_dbm", "model_phase_deg"],
              [input_dbm, amplifier_data["output_dbm"], amplifier_phase, model_output, model_phase])
    write_csv(folder / "model_detector.csv", ["output_dbm", "level_mv", "model_level_mv"],
              [detector_data["output_dbm"], 1e3 * detector_data["level_v"],
               1e3 * law(detector_data["output_dbm"])])
    # Touchstone 2.0 keeps one reference impedance a port; skrf would name it .ts
    for name in ("splitter", "combiner"):
        text = results[name].write_touchstone(return_string=True, version="2.0")
        (folder / f"{name}.s3p").write_text(text)

    ports = results["ports"]
    figures = {
        "p1db_error_db": abs(model_p1db - transistor_p1db),
        "evm_pct": 100 * evm,
        "model_p1db_dbm": model_p1db,
        "transistor_p1db_dbm": transistor_p1db,
        "model_gain_db": float(model_output[0] - input_dbm[0]),
        "transistor_gain_db": float(amplifier_data["output_dbm"][0] - input_dbm[0]),
        "model_phase_offset_deg": float(model_phase[0] - amplifier_phase[0]),
        "model_am_pm_error_deg": float(np.max(np.abs((model_phase - model_phase[0])
                                                     - (amplifier_phase - amplifier_phase[0])))),
        "model_detector_mv": 1e3 * model_level,
        "transistor_detector_mv": 1e3 * transistor_level,
        **stage.figures(),
        "stage_small_signal_gain_db": 20 * math.log10(abs(model.enabled[1, 0])),
        "stage_fit_error_db": float(np.max(np.abs(stage_model_dbm - stage_data["output_dbm"]))),
        "stage_fit_phase_error_deg": float(np.max(np.abs(stage_model_phase - stage_phase))),
        "branch_source_r_ohm": ports.source.real, "branch_source_x_ohm": ports.source.imag,
        "branch_load_r_ohm": ports.load.real, "branch_load_x_ohm": ports.load.imag,
    }
    notes = [f"{run.name}: {line}" for run in results["runs"] for line in run.notes()]
    for note in notes:
        print(f"note: {note}", file=sys.stderr)
    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "operating_point_notes": notes,
        "frequency_hz": FREQUENCY,
        "stage": stage.parameters(),
        "detector_law": {"form": "log of VDET - VREF (V) as a cubic in output dBm",
                         "coefficients": law.coefficients, "low_dbm": law.low_dbm, "high_dbm": law.high_dbm},
        "branch_ports_ohm": {"source": [ports.source.real, ports.source.imag],
                             "load": [ports.load.real, ports.load.imag]},
        "model_p1db_dbm": model_p1db,
        "transistor_p1db_dbm": transistor_p1db,
        "p1db_error_db": figures["p1db_error_db"],
        "model_gain_db": figures["model_gain_db"],
        "transistor_gain_db": figures["transistor_gain_db"],
        "drop_input_dbm": DROP_INPUT_DBM,
        "model_drop_db": {"a_disabled": drops[0], "b_disabled": drops[1]},
        "model_detector_drop_pct": {"a_disabled": detector_drops[0], "b_disabled": detector_drops[1]},
        "evm_pct": 100 * evm,
        "ofdm": dict(burst.settings(), backoff_db=BACKOFF_DB,
                     backoff_reference="mean output power below the model's output P1dB"),
    }
    (folder / "model.json").write_text(json.dumps(record, indent=2) + "\n")

    printed = list(figures.items())
    printed += [("model_drop_db", value) for value in drops]
    printed += [("model_detector_drop_pct", value) for value in detector_drops]
    printed += [(f"cpu_{run.name}_s", run.cpu_s) for run in results["runs"]]
    return printed


def main():
    try:
        folder, header, netlist = environment()
        results = simulate(folder, header, netlist)
        report(predict(results, folder))
    except (SimulationError, MeasureError, ModelError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
