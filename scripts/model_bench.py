#!/usr/bin/env python3
"""Lane model bench: stage and wake simulations at this corner, fits, and the model over the channel."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rodlink import codes, data, fit, link, pulse, response, signals  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CODES = 16
ORDER = 9
POLARITY = -1
LEAD_BITS = 16
RESPONSE_SAMPLES = 1 << 14
# The isolated bit leaves the transmitter after a quiet lead, and the record ends about 10 UI after its main cursor
PULSE_SEND = 2e-9
PULSE_LENGTH = 6.5e-9
# The eye run is split by code a over this many Icarus runs at once, to shorten the bench
EYE_RUNS = 4
STEP = signals.UNIT_INTERVAL / signals.STEPS_PER_UI
KIT_NGSPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
STDCELL_SPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice"
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


def fail(message):
    print(f"model: {message}")
    sys.exit(1)


def supplied_cells(netlist):
    return set(re.findall(r"^\s*\.subckt\s+(\S+)", Path(netlist).read_text(), re.IGNORECASE | re.MULTILINE))


def inline(path, supplied, depth=0):
    """A deck's text with its includes inlined, dropping those of cells that the netlist supplies."""
    if depth > 5:
        raise ValueError(f"{path}: includes nest too deep")
    lines = []
    for line in Path(path).read_text().splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line.replace("$ROOT", str(ROOT)))
            continue
        target = (Path(path).parent / match.group(1)).resolve()
        if target.parent == ROOT / "cells" and target.stem in supplied:
            continue
        if target.is_file():
            lines.extend(inline(target, supplied, depth + 1))
        elif (STDCELL_SPICE / match.group(1)).is_file():
            lines.append(f".include {STDCELL_SPICE / match.group(1)}")
        else:
            raise ValueError(f"{path}: cannot find {match.group(1)}")
    return lines


def write_deck(source, folder, header, netlist, supplied, name, extra=()):
    """A copy of a deck that takes the corner and the cells from signoff's header and netlist, with extra lines."""
    lines = inline(source, supplied)
    deck = [lines[0], f".include {header}", f".include {netlist}", *extra, *lines[1:]]
    path = folder / name
    path.write_text("\n".join(deck) + "\n")
    return path


def write_spiceinit(folder):
    osdi = sorted(KIT_NGSPICE.glob("osdi/*.osdi"))
    if not osdi:
        fail(f"no compiled models in {KIT_NGSPICE / 'osdi'}")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def start(commands, folder):
    """Start the commands at once, each with its own log."""
    running = []
    for name, command in commands:
        log = open(folder / f"{name}.log", "w")
        running.append((name, subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT), log))
    return running


def finish(running, folder):
    """Wait for started commands, and stop if any failed."""
    failed = []
    for name, process, log in running:
        process.wait()
        log.close()
        text = (folder / f"{name}.log").read_text(errors="replace")
        if process.returncode != 0 or re.search(r"^\s*(Error|ERROR|FATAL)", text, re.MULTILINE):
            failed.append(name)
            print("\n".join(text.splitlines()[-15:]))
    if failed:
        fail(f"{', '.join(failed)} failed; see the logs in {folder}")


def run_all(commands, folder):
    finish(start(commands, folder), folder)


def wake_time(folder):
    """Later of the rail and output common-mode settling times of the wake record, and the final common mode."""
    time, columns = data.read_named(folder / "wake_record.dat", ["en", "vreg", "outcm"])
    enable = time[np.argmax(columns["en"] > columns["en"].max() / 2)]
    rail = signals.settling_time(time, columns["vreg"], enable)
    common_mode = signals.settling_time(time, columns["outcm"], enable)
    final_cm = float(columns["outcm"][time >= time[-1] - 20e-9].mean())
    print(f"wake record: en at {enable * 1e9:.2f} ns, rail settles in {rail * 1e9:.1f} ns, "
          f"output common mode in {common_mode * 1e9:.1f} ns at {final_cm:.4f} V")
    return max(rail, common_mode), final_cm


def parameter_lines(stages, wake_seconds, out_cm):
    lines = [f"wake_ns {wake_seconds * 1e9:.4f}", f"out_cm_v {out_cm:.5f}"]
    for name, fits in stages.items():
        for code, result in enumerate(fits):
            n0, n1, n2 = result["numerator"]
            lines.append(f"{name} {code} {n0:.9e} {n1:.9e} {n2:.9e} {result['dominant_hz']:.9e} {result['parasitic_hz']:.9e}")
    return lines


def model_peaking(table, count):
    """Peaking of the postcursor for each code from the model's impulse records (columns: its input, its output)."""
    if table.shape != (count * RESPONSE_SAMPLES, 2):
        raise ValueError(f"the response run wrote {table.shape[0]} rows, not {count * RESPONSE_SAMPLES}")
    gains = []
    for code in range(count):
        block = table[code * RESPONSE_SAMPLES:(code + 1) * RESPONSE_SAMPLES]
        gains.append(response.peaking(*response.impulse_transfer(block[:, 0], block[:, 1], STEP))[0])
    return gains


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    header = os.environ.get("SIGNOFF_HEADER", "")
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    if not folder.is_dir() or not Path(header).is_file() or not Path(netlist).is_file():
        fail("run me from signoff: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must name a folder and two files")
    print(f"model bench at corner {os.environ.get('SIGNOFF_CORNER', '?')} in {folder}")

    # Simulate both stages over their codes and one wake record
    supplied = supplied_cells(netlist)
    write_spiceinit(folder)
    a_index, b_index = codes.read_datasheet_codes(ROOT / "benches" / "datasheet_codes.inc")
    pulse_time, channel_pulse, background = pulse.isolated_bit(PULSE_SEND, PULSE_LENGTH)
    decks = [write_deck(ROOT / "benches" / "precursor_ac.sp", folder, header, netlist, supplied, "precursor_ac.sp"),
             write_deck(ROOT / "benches" / "postcursor_ac.sp", folder, header, netlist, supplied, "postcursor_ac.sp"),
             write_deck(ROOT / "model" / "wake_record.sp", folder, header, netlist, supplied, "wake_record.sp"),
             write_deck(ROOT / "model" / "pulse_record.sp", folder, header, netlist, supplied, "pulse_record.sp",
                        pulse.source_lines(pulse_time, channel_pulse, background))]
    print("simulating the stage responses and a wake record")
    running = start([("wake_record", ["ngspice", "-b", str(decks[2])])], folder)
    try:
        run_all([(deck.stem, ["ngspice", "-b", str(deck)]) for deck in decks[:2]], folder)

        # Start the isolated bit on transistors, then fit every code of both stages and the input network
        print(f"simulating an isolated bit at the datasheet codes a = {a_index / 2:g}, b = {b_index}")
        running += start([("pulse_record", ["ngspice", "-b", str(decks[3])])], folder)
        frequency, input_network = data.read_response(folder / "input_ac.dat")
        precursor = data.read_codes(folder, "precursor_ac", CODES)
        postcursor = data.read_codes(folder, "postcursor_ac", CODES)
        stages = {"input": [fit.fit_stage(frequency, input_network)],
                  "precursor": [fit.fit_stage(*measured) for measured in precursor],
                  "postcursor": [fit.fit_stage(*measured) for measured in postcursor]}
        for name, fits in stages.items():
            worst = max(result["error_db"] for result in fits)
            print(f"{name}: fitted {len(fits)} codes, worst error {worst:.3f} dB, poles "
                  f"{min(r['dominant_hz'] for r in fits) / 1e9:.3g} to {max(r['dominant_hz'] for r in fits) / 1e9:.3g} GHz "
                  f"and {min(r['parasitic_hz'] for r in fits) / 1e9:.3g} to {max(r['parasitic_hz'] for r in fits) / 1e9:.3g} GHz")

        # Write the channel output from LEAD_BITS before the measured period
        time, _, _, received = link.channel_record(ORDER)
        start_sample = int(round((link.first_measured_bit(ORDER) - LEAD_BITS * signals.UNIT_INTERVAL) / STEP))
        lead = LEAD_BITS * signals.STEPS_PER_UI
        differential = 2 * link.AMPLITUDE * received[start_sample:]
        np.savetxt(folder / "channel_record.txt", differential, fmt="%.7e")

        # Write the isolated bit for the model
        # The transistors start from an operating point with the first value of the record applied, so the model,
        # which starts from rest, takes the record less that value. The model is linear, so it needs no background.
        np.savetxt(folder / "pulse_model_record.txt", 2 * link.AMPLITUDE * (channel_pulse - channel_pulse[0]), fmt="%.7e")

        # Compile the model, then take its wake-up time from the wake record
        vvp = folder / "model_tb.vvp"
        compile_log = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "benches" / "model_tb.sv"),
                                      str(ROOT / "model" / "rodlink_eq_model.sv"), str(ROOT / "rtl" / "wake_sequencer.sv")],
                                     capture_output=True, text=True)
        if compile_log.returncode != 0:
            print(compile_log.stdout + compile_log.stderr)
            fail("the model did not compile")
        finish(running[:1], folder)
        wake_seconds, out_cm = wake_time(folder)
        parameters = folder / "model_parameters.txt"
        parameters.write_text("\n".join(parameter_lines(stages, wake_seconds, out_cm)) + "\n")

        # Run the model over every pair of codes, at the datasheet codes on the isolated bit, and its postcursor
        # impulse records
        print("running the lane model")
        common = ["vvp", "-n", str(vvp), f"+rodlink_parameters={parameters}"]
        ranges = np.array_split(np.arange(CODES), EYE_RUNS)
        eye_runs = [(f"model_eye_{part}", common + ["+mode=replay", "+record=channel_record.txt", f"+lead={lead}",
                                                  f"+a_first={indices[0]}", f"+a_last={indices[-1]}",
                                                  f"+output=model_eye_{part}.txt"])
                    for part, indices in enumerate(ranges)]
        pulse_run = ("model_pulse", common + ["+mode=replay", "+record=pulse_model_record.txt", "+lead=0",
                                              f"+a_first={a_index}", f"+a_last={a_index}", f"+b_first={b_index}",
                                              f"+b_last={b_index}", "+output=model_pulse.txt"])
        response_run = ("model_response", common + ["+mode=response", f"+samples={RESPONSE_SAMPLES}",
                                                     "+output=model_response.txt"])
        run_all(eye_runs + [pulse_run, response_run], folder)
        finish(running[1:], folder)
    except BaseException:
        for _, process, _ in running:
            process.kill()
        raise

    # Eye of every pair, by the link's figure
    output = np.concatenate([np.fromfile(folder / f"model_eye_{part}.txt", sep=" ") for part in range(EYE_RUNS)])
    per_pair = len(differential) - lead
    if output.size != CODES * CODES * per_pair or not np.all(np.isfinite(output)):
        fail(f"the eye run wrote {output.size} values, not {CODES * CODES * per_pair}")
    wave_time = (start_sample + lead + np.arange(per_pair)) * STEP
    table = np.zeros((CODES, CODES))
    for a in range(CODES):
        for b in range(CODES):
            wave = output[(a * CODES + b) * per_pair:(a * CODES + b + 1) * per_pair]
            table[a, b] = link.eye_fraction(wave_time, wave, ORDER, POLARITY)[0]
    channel = link.eye_fraction(time, received, ORDER, 1)[0]
    row, column = np.unravel_index(int(np.argmax(table)), table.shape)
    best = output[(row * CODES + column) * per_pair:(row * CODES + column + 1) * per_pair]
    _, opening, swing, _ = link.eye_fraction(wave_time, best, ORDER, POLARITY)
    print(f"best codes a = {row / 2:g}, b = {column}: eye {opening * 1e3:.2f} mV in {swing * 1e3:.2f} mV, "
          f"channel alone {channel:.4f}")

    # Postcursor peaking, model against the simulated stage
    records = np.fromfile(folder / "model_response.txt", sep=" ")
    if records.size % 2 or not np.all(np.isfinite(records)):
        fail("the response run wrote an odd or non-finite record")
    gains_model = model_peaking(records.reshape(-1, 2), CODES)
    gains_measured = [response.peaking(*measured)[0] for measured in postcursor]
    for code, (measured, modelled) in enumerate(zip(gains_measured, gains_model)):
        print(f"code b = {code:2d}: peaking {measured:.3f} dB simulated, {modelled:.3f} dB model")

    # Isolated bit, model against the transistors
    bit_time, bit = data.read_named(folder / "pulse_bit.dat", ["out"])
    quiet_time, quiet = data.read_named(folder / "pulse_background.dat", ["out"])
    if quiet_time[-1] < bit_time[-1] - STEP:
        fail("the background record is shorter than the bit's")
    transistor = bit["out"] - np.interp(bit_time, quiet_time, quiet["out"])
    modelled = np.fromfile(folder / "model_pulse.txt", sep=" ")
    if modelled.size != len(channel_pulse):
        fail(f"the model's pulse run wrote {modelled.size} values, not {len(channel_pulse)}")
    error, worst_cursor, expected, found = pulse.pulse_error(bit_time, transistor, pulse_time, modelled)
    shift = pulse.main_cursor_time(pulse_time, modelled) - pulse.main_cursor_time(bit_time, transistor)
    print(f"isolated bit: main cursor {expected[-pulse.FIRST_CURSOR] * 1e3:.2f} mV on transistors, "
          f"{found[-pulse.FIRST_CURSOR] * 1e3:.2f} mV on the model, which is aligned by {shift * 1e12:.1f} ps")
    for cursor, (simulated, model_value) in enumerate(zip(expected, found), start=pulse.FIRST_CURSOR):
        print(f"cursor {cursor:+d}: {simulated * 1e3:8.3f} mV simulated, {model_value * 1e3:8.3f} mV model")
    print(f"worst cursor {worst_cursor:+d}")

    print(f"best_a = {row / 2:g}")
    print(f"best_b = {column}")
    print(f"wake_ns = {wake_seconds * 1e9:.4g}")
    print(f"eye_mv = {opening * 1e3:.4g}")
    print(f"eye_frac = {table[row, column]:.4g}")
    print(f"eye_ratio = {table[row, column] / channel:.4g}")
    print(f"peaking_error_db = {max(abs(m - s) for m, s in zip(gains_model, gains_measured)):.4g}")
    print(f"pulse_error = {error:.4g}")

if __name__ == "__main__":
    main()
