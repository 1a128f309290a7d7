#!/usr/bin/env python3
"""Irisum real-number model: block parameters at a corner, then the loop in Icarus."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))

import irisum_measure  # noqa: E402
import irisum_spectrum  # noqa: E402
from cds_charge import CdsIntegrator, leak_per_cycle  # noqa: E402

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# Lines that signoff puts in each run's .spiceinit
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# Block decks and the figures that each must print
DECKS = {
    "int1_gain": ("model/decks/int1_gain.sp", ("gain", "transfer_error", "zero_decision")),
    "int2_gain": ("model/decks/int2_gain.sp", ("input_gain", "dac_gain")),
    "offset": ("benches/offset.sp", ("vos_mv",)),
    "ota1_loop": ("benches/ota1_loop.sp", ("dc_gain_db",)),
    "ota2_loop": ("benches/ota2_loop.sp", ("dc_gain_db",)),
    "int1_noise": ("model/decks/int1_noise.sp", ("cs_noise_uv", "ota_noise_uv")),
    "int2_noise": ("model/decks/int2_noise.sp", ("cs_noise_uv", "ota_noise_uv")),
}

# Capacitors of the loop benches' integrating-phase networks, for the feedback factors
CS1, CI1, CH1, CG1, CSP1 = 1e-12, 4e-12, 1.5e-12, 0.3e-12, 0.2e-12
CS2, CD2, CI2, CG2 = 250e-15, 125e-15, 500e-15, 0.1e-12

# -6 dBFS tone on bin 128 of 131072 cycles, 500 Hz at 512 kHz
TONE_AMPLITUDE = 0.5
TONE_BIN = 128
TONE_CYCLES = 131072
DC_CYCLES = 256
NOISE_SEED = 1


class ModelError(Exception):
    pass


def log(message):
    print(f"irisum_model: {message}", flush=True)


def corner_environment():
    """Header, netlist and folder that signoff hands a command bench."""
    try:
        return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                Path(os.environ["SIGNOFF_DIR"]))
    except KeyError as error:
        raise ModelError(f"{error.args[0]} is not set; run this from signoff") from None


def missing_kit_cells(deck_text, netlist_text):
    """Kit standard cells that the deck uses and the netlist does not define."""
    used = set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", deck_text))
    defined = set(re.findall(r"(?im)^\.subckt\s+(sky130_fd_sc_hd__\w+)", netlist_text))
    return sorted(used - defined)


def kit_subckts(names):
    """The kit's own netlists of the named cells."""
    if not names:
        return ""
    path = Path(os.environ.get("PDK_ROOT", "")) / KIT_CELLS
    if not path.is_file():
        raise ModelError(f"{path}: kit cell netlist not found")
    text = path.read_text()
    blocks = []
    for name in names:
        match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text)
        if not match:
            raise ModelError(f"kit cell {name} not in {path}")
        blocks.append(match.group(0))
    return "\n".join(blocks) + "\n"


def compose_deck(deck_path, header, netlist, params):
    """A runnable deck: title, corner header, cells, parameters, then the deck's body."""
    text = (ROOT / deck_path).read_text()
    title, _, body = text.partition("\n")
    body = body.replace("$ROOT", str(ROOT))
    extra = kit_subckts(missing_kit_cells(body, netlist.read_text()))
    lines = [title, f".include {header}", f".include {netlist}", extra]
    lines += [f".param {name}={value}" for name, value in params.items()]
    return "\n".join(lines) + "\n" + body


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            try:
                figures[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    return figures


def run_deck(name, deck_path, expected, header, netlist, folder, params=None):
    """Simulate one block deck in its own folder and return its figures."""
    run_dir = folder / name
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    (run_dir / "run.sp").write_text(compose_deck(deck_path, header, netlist, params or {}))
    log(f"deck {name} ({deck_path}) in {run_dir}")
    with open(run_dir / "run.log", "w") as output:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run_dir, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    text = (run_dir / "run.log").read_text(errors="replace")
    if status != 0:
        raise ModelError(f"deck {name}: ngspice exited with {status} (see {run_dir / 'run.log'})")
    figures = parse_figures(text)
    missing = [figure for figure in expected if figure not in figures]
    if missing:
        raise ModelError(f"deck {name}: no {', '.join(missing)} in {run_dir / 'run.log'}")
    for figure in expected:
        if not math.isfinite(figures[figure]):
            raise ModelError(f"deck {name}: {figure} is {figures[figure]}")
    return figures, run_dir


def cds_noise_steps(gain, cycles=40):
    """Lasting x1 steps over a1 from a unit OTA error in one phase 1 and one phase 2.

    The OTA's noise at G is sampled at the end of both phases; each sample
    leaves a lasting step in x1, and those steps set the noise in the band.
    """
    steps = []
    for phase in (1, 2):
        integrator = CdsIntegrator(gain=gain)
        integrator.reset(0.0)
        integrator.phase1(0.0)
        integrator.phase2(0.0)
        before = integrator.phase1(0.0)
        integrator.vos = 1.0 if phase == 2 else 0.0
        integrator.phase2(0.0)
        integrator.vos = 1.0 if phase == 1 else 0.0
        integrator.phase1(0.0)
        integrator.vos = 0.0
        integrator.phase2(0.0)
        for _ in range(cycles):
            after = integrator.phase1(0.0)
            integrator.phase2(0.0)
        steps.append((after - before) / CS1 * CI1)
    return steps


def beta1():
    """OTA1 feedback factor in the integrating phase: OUT - Ci - S - Ch - G."""
    series = CH1 * CG1 / (CH1 + CG1)
    return CI1 / (CI1 + CS1 + CSP1 + series) * CH1 / (CH1 + CG1)


def beta2():
    return CI2 / (CI2 + CS2 + CD2 + CG2)


def loop_parameters(figures, with_noise):
    """Model parameters from the block decks' figures, each with its source."""
    params = {}

    # first integrator gain and charge-transfer error
    gain = figures["int1_gain"]["gain"]
    params["a1"] = (gain, "int1_gain: DC gain VIN to x1 after a held phase 2")
    params["e1"] = (figures["int1_gain"]["transfer_error"], "int1_gain: step after a normal phase 2 against the held one")
    params["vos1"] = (figures["offset"]["vos_mv"] * 1e-3, "offset: drift per cycle at zero input, nominal")

    # leaks from the OTAs' DC gains
    loop1 = 10 ** (figures["ota1_loop"]["dc_gain_db"] / 20)
    loop2 = 10 ** (figures["ota2_loop"]["dc_gain_db"] / 20)
    gain1 = loop1 / beta1()
    gain2 = loop2 / beta2()
    params["l1"] = (leak_per_cycle(gain1), f"ota1_loop: loop gain {loop1:.4g}, OTA gain {gain1:.4g}, CDS phase-table model")
    params["l2"] = (((CS2 + CD2) / CI2) / gain2, f"ota2_loop: loop gain {loop2:.4g}, OTA gain {gain2:.4g}, (Cs2 + Cd2) / (Ci2 A2)")
    params["c2"] = (figures["int2_gain"]["input_gain"], "int2_gain: x2 step over x1, settled by OTA2's own gain")
    params["e2"] = (0.0, "int2_gain: OTA2's finite gain is inside the measured c2")
    params["b2"] = (figures["int2_gain"]["dac_gain"], "int2_gain: x2 step over full scale from the DAC")

    # comparator's decision with its inputs at VCM sets only the tie
    zero = figures["int1_gain"]["zero_decision"]
    params["vosc"] = (1e-6 if zero > 0.5 else -1e-6, "int1_gain: comparator decision with the second integrator held at VCM")

    if with_noise:
        cs1 = figures["int1_noise"]["cs_noise_uv"] * 1e-6
        ota1 = figures["int1_noise"]["ota_noise_uv"] * 1e-6
        cs2 = figures["int2_noise"]["cs_noise_uv"] * 1e-6
        ota2 = figures["int2_noise"]["ota_noise_uv"] * 1e-6

        # S's charge on both sides; the OTA's noise at G, sampled in both phases
        at_g = ota1 * beta1()
        step1, step2 = cds_noise_steps(gain1)
        q1 = math.sqrt(2.0 * cs1 ** 2 + (step1 ** 2 + step2 ** 2) * at_g ** 2)
        params["q1_rms"] = (q1, f"int1_noise: .noise, S's charge {cs1 * 1e6:.4g} uV a side, OTA1 network "
                                f"{ota1 * 1e6:.4g} uV at the output, {at_g * 1e6:.4g} uV at G, phase steps "
                                f"{step1:.3f} and {step2:.3f} from the CDS phase-table model")

        # both sides and both phases of Cs2, plus OTA2's network, at x2
        q2 = math.sqrt(2.0 * 2.0 * (params["c2"][0] * cs2) ** 2 + ota2 ** 2)
        params["q2_rms"] = (q2, f"int2_noise: .noise, Cs2 {cs2 * 1e6:.4g} uV a side, OTA2 network {ota2 * 1e6:.4g} uV at the output")
    return params


def write_parameters(params, path):
    with open(path, "w") as output:
        for name, (value, _) in params.items():
            output.write(f"{name} {value:.9g}\n")


def report_parameters(params):
    for name, (value, source) in params.items():
        log(f"parameter {name} {value:.6g} from {source}")
    for name, (value, _) in params.items():
        print(f"param_{name} = {value:.6g}")


def build_model(folder):
    binary = folder / "irisum_mod.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary), "-s", "irisum_mod_tb",
               str(ROOT / "model/irisum_mod.sv"), str(ROOT / "model/irisum_mod_tb.sv")]
    status = subprocess.run(command, capture_output=True, text=True)
    if status.returncode != 0:
        raise ModelError(f"iverilog failed:\n{status.stderr}")
    return binary


def run_binary(binary, params_path, out_path, plusargs, echo=True):
    """Run a built model and return its count of ones and of bits."""
    command = ["vvp", "-n", str(binary), f"+out={out_path}"] + plusargs
    if params_path is not None:
        command.append(f"+params={params_path}")
    result = subprocess.run(command, capture_output=True, text=True)
    if echo:
        sys.stdout.write("".join(f"irisum_model: vvp: {line}\n" for line in result.stdout.splitlines()))
    if result.returncode != 0 or "$finish" not in result.stdout + result.stderr:
        raise ModelError(f"model run failed ({result.returncode}):\n{result.stdout}{result.stderr}")
    figures = parse_figures(result.stdout)
    if "ones" not in figures or "bits" not in figures:
        raise ModelError("model run printed no count of ones")
    return int(figures["ones"]), int(figures["bits"])


def run_model(folder, params_path, out_path, plusargs):
    """Build the model in folder, run it and return its count of ones and of bits."""
    return run_binary(build_model(folder), params_path, out_path, plusargs)


def deck_figures(names, header, netlist, folder):
    figures = {}
    for name in names:
        deck_path, expected = DECKS[name]
        figures[name], _ = run_deck(name, deck_path, expected, header, netlist, folder)
    return figures


def command_sndr(args):
    header, netlist, folder = corner_environment()
    figures = deck_figures(["int1_gain", "int2_gain", "offset", "ota1_loop", "ota2_loop", "int1_noise", "int2_noise"],
                           header, netlist, folder)
    params = loop_parameters(figures, with_noise=True)
    report_parameters(params)
    params_path = folder / "model_params.txt"
    write_parameters(params, params_path)
    bits_path = folder / "model_tone.txt"
    run_model(folder, params_path, bits_path,
              ["+input=tone", f"+amplitude={TONE_AMPLITUDE}", f"+bin={TONE_BIN}",
               f"+cycles={TONE_CYCLES}", f"+seed={NOISE_SEED}"])
    bits = irisum_spectrum.read_bitstream(bits_path)
    if len(bits) != TONE_CYCLES:
        raise ModelError(f"{bits_path}: {len(bits)} bits, expected {TONE_CYCLES}")
    print(f"sndr_db = {irisum_spectrum.bitstream_sndr(bits, TONE_BIN):.3f}")


def command_dc(args):
    header, netlist, folder = corner_environment()
    vdiff = float(os.environ.get("SIGNOFF_VDIFF", "nan"))
    if not math.isfinite(vdiff):
        raise ModelError("SIGNOFF_VDIFF is not set; the row gives the input")
    full_scale = float(os.environ["SIGNOFF_VREFP"]) - float(os.environ["SIGNOFF_VREFN"])

    # block parameters that the DC mean depends on, with no noise
    figures = deck_figures(["int1_gain", "int2_gain", "offset", "ota1_loop", "ota2_loop"], header, netlist, folder)
    params = loop_parameters(figures, with_noise=False)
    report_parameters(params)
    params_path = folder / "model_params.txt"
    write_parameters(params, params_path)
    model_ones, model_bits = run_model(folder, params_path, folder / "model_dc.txt",
                                       [f"+u={vdiff / full_scale:.9g}", f"+cycles={DC_CYCLES}"])

    # the transistor dc deck at the same corner and input
    _, run_dir = run_deck("dc", "benches/dc.sp", ("power_uw",), header, netlist, folder,
                          {"vdiff": vdiff})
    waves = irisum_measure.read_wrdata(run_dir / "dc.txt")
    bits, _ = irisum_measure.dc_bitstream(waves, DC_CYCLES)
    transistor_ones = int(bits.sum())

    print(f"model_ones = {model_ones}")
    print(f"transistor_ones = {transistor_ones}")
    print(f"model_mean = {2.0 * model_ones / model_bits - 1.0:.6f}")
    print(f"transistor_mean = {irisum_measure.bitstream_mean(bits):.6f}")
    print(f"delta_counts = {abs(model_ones - transistor_ones)}")


def command_stream(args):
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    plusargs = [f"+cycles={args.cycles}", f"+seed={args.seed}"]
    if args.tone:
        plusargs += ["+input=tone", f"+amplitude={args.amplitude}", f"+bin={args.bin}"]
    else:
        plusargs.append(f"+u={args.u}")
    params = Path(args.params).resolve() if args.params else None
    if params is not None and not params.is_file():
        raise ModelError(f"{params}: no such parameter file")
    ones, bits = run_model(folder, params, Path(args.out).resolve(), plusargs)
    print(f"ones = {ones}")
    print(f"bits = {bits}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("sndr", help="model_sndr bench: parameters, .noise, tone, SNDR")
    commands.add_parser("dc", help="model_dc bench: parameters, model and transistor counts")
    stream = commands.add_parser("stream", help="a bitstream from the model")
    stream.add_argument("--out", required=True)
    stream.add_argument("--folder", default="build/model")
    stream.add_argument("--params", help="parameter file; ideal loop without it")
    stream.add_argument("--cycles", type=int, default=DC_CYCLES)
    stream.add_argument("--seed", type=int, default=NOISE_SEED)
    stream.add_argument("--u", type=float, default=0.0, help="DC input over full scale")
    stream.add_argument("--tone", action="store_true")
    stream.add_argument("--amplitude", type=float, default=TONE_AMPLITUDE)
    stream.add_argument("--bin", type=int, default=TONE_BIN)
    args = parser.parse_args(argv)
    try:
        {"sndr": command_sndr, "dc": command_dc, "stream": command_stream}[args.command](args)
    except (ModelError, irisum_measure.MeasureError, irisum_spectrum.SpectrumError) as error:
        print(f"irisum_model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
