#!/usr/bin/env python3
"""Irisum real-number model: block parameters at a corner, then the loop in Icarus."""

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))

import irisum_measure  # noqa: E402
import irisum_spectrum  # noqa: E402
import wiring_cap  # noqa: E402
from cds_charge import frozen_steps, leak_per_cycle, ota_steps  # noqa: E402

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# Lines that signoff puts in each run's .spiceinit
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


@dataclass(frozen=True)
class Deck:
    path: str
    figures: tuple
    params: tuple = ()
    wiring: bool = False
    stand_in: tuple = ()


# Block decks and the figures that each must print. A stand-in gives the
# plan's values while a block's own bench is not written, and is taken only
# when IRISUM_STAND_IN names the deck.
DECKS = {
    "int1_gain": Deck("model/decks/int1_gain.sp", ("gain", "transfer_error", "zero_decision")),
    "int2_gain": Deck("model/decks/int2_gain.sp", ("input_gain", "dac_gain"), (("ord3", 0),)),
    "int2_gain_ord3": Deck("model/decks/int2_gain.sp", ("input_gain", "dac_gain"), (("ord3", 1),)),
    "offset": Deck("benches/offset.sp", ("vos_mv",)),
    "ota1_loop": Deck("benches/ota1_loop.sp", ("ib_ua", "ota_gain_db", "beta"), wiring=True),
    "ota2_loop": Deck("benches/ota2_loop.sp", ("ib_ua", "ota_gain_db", "beta")),
    "ota_swing": Deck("model/decks/ota_swing.sp", ()),
    "int3": Deck("benches/int3.sp", ("gain",), stand_in=(("gain", 0.5),)),
    "sum": Deck("benches/sum.sp", ("f1", "f2", "f3"),
                stand_in=(("f1", 3.20), ("f2", 2.30), ("f3", 0.704))),
    "int1_noise": Deck("model/decks/int1_noise.sp", ("sample_noise_uv", "ota_noise_uv"), wiring=True),
    "int2_noise": Deck("model/decks/int2_noise.sp", ("cs_noise_uv", "ota_noise_uv")),
}

# Decks that each command needs, in the order they run
SECOND_ORDER_DECKS = ["int1_gain", "int2_gain", "offset", "ota1_loop", "ota2_loop"]
THIRD_ORDER_DECKS = ["int1_gain", "int2_gain_ord3", "int3", "sum", "offset", "ota1_loop", "ota2_loop",
                     "ota_swing"]
NOISE_DECKS = ["int1_noise", "int2_noise"]

# Nominal capacitors of the integrators
CS1, CI1, CH1 = 1e-12, 4e-12, 1.5e-12
CS2, CD2, CI2 = 250e-15, 125e-15, 500e-15
CS3, CI3 = 250e-15, 500e-15

# Nets of the extracted core and the names that the OTA1 network decks give
# them; G of side P is OTA1's INN and G of side N its INP
CORE_NODES = {
    "OUTP": "outp", "xside_p_l": "lp", "xside_p_s": "sp", "gp": "gp", "xside_p_a": "ap",
    "OUTN": "outn", "xside_n_l": "ln", "xside_n_s": "sn", "gn": "gn", "xside_n_a": "an",
}
CORE_WIRED = ("gp", "gn", "xside_p_s", "xside_n_s")
OTA1_PORTS = {"INP": "gn", "INN": "gp", "OUTP": "outp", "OUTN": "outn"}

# -6 dBFS tone on bin 128 of 131072 cycles, 500 Hz at 512 kHz
TONE_AMPLITUDE = 0.5
TONE_BIN = 128
TONE_CYCLES = 131072
DC_CYCLES = 256
NOISE_SEED = 1

# Third-order model rows: DC range, and the overload and its recovery window
RANGE_STEP = 0.05
RANGE_LIMIT = 0.8
OVERLOAD_LEVEL = 1.0
OVERLOAD_CYCLES = 2000
RECOVERY_LEVEL = 0.5
RECOVERY_DELAY = 200

# Output range: input error 1 mV above its value at small outputs, on the
# ramps of ota_swing.sp, which turn at 96.2 us
SWING_RISE = 1e-3
SWING_SMALL = 0.3
SWING_TURN = 96.2e-6

OSR = 128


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


def environment_number(name):
    text = os.environ.get(name)
    if text is None:
        raise ModelError(f"{name} is not set; the row or the corner gives it")
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"{name} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{name} = {text!r} is not finite")
    return value


def full_scale():
    return environment_number("SIGNOFF_VREFP") - environment_number("SIGNOFF_VREFN")


def counted_cycles():
    """Decisions counted in a transistor run: 256, or IRISUM_DC_CYCLES for a shortened trial."""
    text = os.environ.get("IRISUM_DC_CYCLES")
    if text is None:
        return DC_CYCLES
    if not text.isdigit() or not 16 <= int(text) <= DC_CYCLES:
        raise ModelError(f"IRISUM_DC_CYCLES = {text!r}, expected a whole number from 16 to {DC_CYCLES}")
    log(f"IRISUM_DC_CYCLES: the transistor run counts {text} decisions, not {DC_CYCLES}")
    return int(text)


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


def expand_includes(text, depth=0):
    """Put the text of every $ROOT include in place, so includes inside it resolve too."""
    if depth > 4:
        raise ModelError("includes nested more than four deep")

    def inline(match):
        path = ROOT / match.group(1)
        if not path.is_file():
            raise ModelError(f"{path}: included file not found")
        return expand_includes(path.read_text(), depth + 1)

    text = re.sub(r"(?im)^\.include\s+\$ROOT/(\S+)\s*$", inline, text)
    return text.replace("$ROOT", str(ROOT))


def shorten_run(body, cycles):
    """Cut a whole-circuit deck to cycles counted decisions, keeping its margin after READY."""
    matches = re.findall(r"(?im)^\.param\s+cycles\s*=\s*(\d+)\s*$", body)
    if len(matches) != 1:
        raise ModelError(f"the transistor deck has {len(matches)} '.param cycles=' lines, expected one")
    margin = int(matches[0]) - DC_CYCLES
    if margin < 2:
        raise ModelError(f"the transistor deck runs {matches[0]} cycles, too few for {DC_CYCLES}")
    return re.sub(r"(?im)^\.param\s+cycles\s*=\s*\d+\s*$", f".param cycles={cycles + margin}", body)


def compose_deck(deck_path, header, netlist, params, cycles=None):
    """A runnable deck: title, corner header, cells, parameters, then the deck's body."""
    text = (ROOT / deck_path).read_text()
    title, _, body = text.partition("\n")
    body = expand_includes(body)
    if cycles is not None and cycles != DC_CYCLES:
        body = shorten_run(body, cycles)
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


def check_figures(name, figures, expected, where):
    missing = [figure for figure in expected if figure not in figures]
    if missing:
        raise ModelError(f"deck {name}: no {', '.join(missing)} in {where}")
    for figure in expected:
        if not math.isfinite(figures[figure]):
            raise ModelError(f"deck {name}: {figure} is {figures[figure]}")


def prepare_run(name, deck_path, header, netlist, folder, params=None, files=None, cycles=None):
    run_dir = folder / name
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    for file_name, text in (files or {}).items():
        (run_dir / file_name).write_text(text)
    (run_dir / "run.sp").write_text(compose_deck(deck_path, header, netlist, params or {}, cycles))
    return run_dir


def read_run(name, run_dir, status, expected):
    text = (run_dir / "run.log").read_text(errors="replace")
    if status != 0:
        raise ModelError(f"deck {name}: ngspice exited with {status} (see {run_dir / 'run.log'})")
    figures = parse_figures(text)
    check_figures(name, figures, expected, run_dir / "run.log")
    return figures


def run_deck(name, deck_path, expected, header, netlist, folder, params=None, files=None):
    """Simulate one block deck in its own folder and return its figures."""
    run_dir = prepare_run(name, deck_path, header, netlist, folder, params, files)
    log(f"deck {name} ({deck_path}) in {run_dir}")
    with open(run_dir / "run.log", "w") as output:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run_dir, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    return read_run(name, run_dir, status, expected), run_dir


class Background:
    """A transistor deck simulating while the block decks and the model run."""

    def __init__(self, name, deck_path, expected, header, netlist, folder, params, cycles):
        self.name = name
        self.expected = expected
        self.run_dir = prepare_run(name, deck_path, header, netlist, folder, params, cycles=cycles)
        log(f"deck {name} ({deck_path}) started in {self.run_dir}, in the background")
        self.output = open(self.run_dir / "run.log", "w")
        self.process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=self.run_dir,
                                        stdout=self.output, stderr=subprocess.STDOUT)

    def wait(self):
        log(f"waiting for deck {self.name}")
        status = self.process.wait()
        self.output.close()
        return read_run(self.name, self.run_dir, status, self.expected), self.run_dir

    def stop(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.output.close()


def core_wiring(netlist):
    """Wiring capacitors at G and S of the drawn core, less OTA1's own cell.

    Returns (node, node, farads) with the OTA1 network decks' node names, and
    node "0" for every net that is static in those decks.  Capacitors to
    OTA1's inner nets belong to its own extraction and are left out.
    """
    try:
        core = wiring_cap.capacitors(netlist, "irisum_int1")
        ota = wiring_cap.capacitors(netlist, "irisum_ota1")
    except wiring_cap.NetlistError as error:
        raise ModelError(str(error)) from None

    def pair(first, second):
        return tuple(sorted((first, second)))

    totals = {}
    for first, second, farads in core:
        if first not in CORE_WIRED and second not in CORE_WIRED:
            continue
        if first.startswith("xota_") or second.startswith("xota_"):
            continue
        nodes = pair(CORE_NODES.get(first, "0"), CORE_NODES.get(second, "0"))
        if nodes[0] != nodes[1]:
            totals[nodes] = totals.get(nodes, 0.0) + farads
    if not any("gp" in nodes for nodes in totals) or not any("sp" in nodes for nodes in totals):
        raise ModelError(f"{netlist}: irisum_int1 has no wiring capacitor at G or S")

    # take off what OTA1's own extraction already holds at its inputs
    for first, second, farads in ota:
        if first not in ("INP", "INN") and second not in ("INP", "INN"):
            continue
        internal = [net for net in (first, second) if net not in OTA1_PORTS
                    and net not in ("VDDA", "VSS", "VCM", "IB", "EN", "RST", "P1", "P1B", "P2", "P2B")]
        if internal:
            continue
        nodes = pair(OTA1_PORTS.get(first, "0"), OTA1_PORTS.get(second, "0"))
        if nodes in totals:
            totals[nodes] -= farads
    for nodes, farads in totals.items():
        if farads < -1e-15:
            raise ModelError(f"wiring {nodes[0]}-{nodes[1]} reads {farads * 1e15:.2f} fF after "
                             "OTA1's own part is taken off")
    return [(first, second, max(farads, 0.0)) for (first, second), farads in sorted(totals.items())]


def wiring_deck(elements):
    lines = ["* Wiring of G and S in the extracted core, less OTA1's own cell"]
    for index, (first, second, farads) in enumerate(elements, start=1):
        lines.append(f"cw{index} {first} {second} {farads * 1e15:.4f}f")
    return "\n".join(lines) + "\n"


def wiring_summary(elements):
    """Per side, in fF: all of G, G to S, S to Cs's input plate, all of S."""
    on = {}
    for first, second, farads in elements:
        for node, other in ((first, second), (second, first)):
            on.setdefault(node, {}).setdefault(other, 0.0)
            on[node][other] += farads
    summary = {}
    for side in ("p", "n"):
        at_g = on.get(f"g{side}", {})
        at_s = on.get(f"s{side}", {})
        summary[f"g_{side}_ff"] = sum(at_g.values()) * 1e15
        summary[f"gs_{side}_ff"] = at_g.get(f"s{side}", 0.0) * 1e15
        summary[f"sa_{side}_ff"] = at_s.get(f"a{side}", 0.0) * 1e15
        summary[f"s_{side}_ff"] = sum(at_s.values()) * 1e15
    return summary


def series_beta(cg, cs, ch, csp):
    """OTA1 feedback factor in the integrating phase: OUT - Ci - S - Ch - G."""
    series = ch * cg / (ch + cg)
    return CI1 / (CI1 + cs + csp + series) * ch / (ch + cg)


def integrator_network(summary, beta):
    """Capacitors of the CDS phase-table model from the core's wiring and OTA1's measured beta.

    G's capacitance (wiring and OTA1's input) is the one that gives the
    measured feedback factor with the wired Cs, Ch and S.
    """
    cs = CS1 + 0.5e-15 * (summary["sa_p_ff"] + summary["sa_n_ff"])
    ch = CH1 + 0.5e-15 * (summary["gs_p_ff"] + summary["gs_n_ff"])
    csp = 0.5e-15 * (summary["s_p_ff"] + summary["s_n_ff"]) - (cs - CS1) - (ch - CH1)
    low, high = 0.0, 5e-12
    if not series_beta(high, cs, ch, csp) < beta < series_beta(low, cs, ch, csp):
        raise ModelError(f"OTA1's feedback factor {beta:.4g} cannot be met by any G capacitance "
                         f"with Cs {cs * 1e12:.4g} pF, Ch {ch * 1e12:.4g} pF, S {csp * 1e15:.4g} fF")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if series_beta(middle, cs, ch, csp) > beta:
            low = middle
        else:
            high = middle
    return {"cs": cs, "ch": ch, "csp": csp, "cg": 0.5 * (low + high)}


NOMINAL_NETWORK = {"cs": CS1, "ch": CH1, "csp": 0.2e-12, "cg": 0.3e-12}


def output_range(time, out, error, turn, rise=SWING_RISE, small=SWING_SMALL):
    """Largest output, in both directions, at which error stays within rise of its small-output value.

    The output ramps up until turn and down after it; the first microsecond
    after each turn is left out because the error steps there.
    """
    time, out, error = (np.asarray(values, dtype=float) for values in (time, out, error))
    limits = []
    for sign, inside in ((1.0, (time > time[0] + 1e-6) & (time < turn)), (-1.0, time > turn + 1e-6)):
        branch_out, branch_error = out[inside], error[inside]
        near_zero = np.abs(branch_out) < small
        if np.count_nonzero(near_zero) < 3:
            raise ModelError("the output ramp does not pass through zero on both branches")
        base = np.median(branch_error[near_zero])
        beyond = np.nonzero((sign * branch_out > small) & (np.abs(branch_error - base) > rise))[0]
        if len(beyond) == 0:
            raise ModelError(f"the OTA holds its output to the end of the {'upward' if sign > 0 else 'downward'} ramp")
        limits.append(abs(branch_out[beyond[0]]))
    return min(limits)


def swing_figures(path):
    try:
        waves = irisum_measure.read_wrdata(path)
        time = irisum_measure.column(waves, "time")
        figures = {}
        for number in (1, 2):
            figures[f"ota{number}_range_v"] = output_range(
                time, irisum_measure.column(waves, f"out{number}"),
                irisum_measure.column(waves, f"err{number}"), turn=SWING_TURN)
    except irisum_measure.MeasureError as error:
        raise ModelError(f"{path}: {error}") from None
    return figures


NOISE_PART = re.compile(r"^\s*(onoise_total[._]\S+)\s*=\s*([-+0-9.eE]+)\s*$")


def noise_parts(text, marker):
    """Per-source integrated noise printed after the line that contains marker."""
    start = text.find(marker)
    if start < 0:
        raise ModelError(f"no '{marker}' in the noise deck's log")
    parts, total = {}, None
    for line in text[start:].splitlines()[1:]:
        if line.startswith("Doing analysis"):
            break
        match = NOISE_PART.match(line)
        if match:
            parts[match.group(1)] = float(match.group(2))
        elif re.match(r"^\s*onoise_total\s*=", line):
            total = float(line.split("=")[1])
    if total is None or not parts:
        raise ModelError(f"the noise deck printed no breakdown after '{marker}'")
    names = list(parts)
    leaves = {name: value for name, value in parts.items()
              if not any(other != name and other.startswith((name + ".", name + "_")) for other in names)}
    power = sum(value ** 2 for value in leaves.values())
    if not math.isclose(power, total ** 2, rel_tol=0.02):
        raise ModelError(f"noise breakdown adds to {math.sqrt(power):.4g} V against {total:.4g} V")
    return total, leaves


def split_ota_noise(leaves):
    """rms of the OTA's and bias block's sources, and of every other source."""
    ota = sum(value ** 2 for name, value in leaves.items() if ".xota." in name or ".xbias." in name
              or "_r.xota." in name or "_r.xbias." in name)
    rest = sum(value ** 2 for value in leaves.values()) - ota
    return math.sqrt(ota), math.sqrt(max(rest, 0.0))


def loop_parameters(figures, with_noise, order=2, network=None):
    """Model parameters from the block decks' figures, each with its source."""
    network = network or NOMINAL_NETWORK
    params = {}

    # first integrator gain and charge-transfer error, in both loops
    params["a1"] = (figures["int1_gain"]["gain"], "int1_gain: DC gain VIN to x1 after a held phase 2")
    params["e1"] = (figures["int1_gain"]["transfer_error"], "int1_gain: step after a normal phase 2 against the held one")
    params["vos1"] = (figures["offset"]["vos_mv"] * 1e-3, "offset: drift per cycle at zero input, nominal")

    # leaks from the OTA gains read where the loops are capacitive
    gain1 = 10 ** (figures["ota1_loop"]["ota_gain_db"] / 20)
    gain2 = 10 ** (figures["ota2_loop"]["ota_gain_db"] / 20)
    beta1 = figures["ota1_loop"]["beta"]
    beta2 = figures["ota2_loop"]["beta"]
    caps = ", ".join(f"{name} {value * 1e15:.4g} fF" for name, value in network.items())
    params["l1"] = (leak_per_cycle(gain1, **network), f"ota1_loop: OTA gain {gain1:.4g}, beta {beta1:.4g}, "
                                                       f"CDS phase-table model with {caps}")
    params["l2"] = ((1.0 / beta2 - 1.0) / gain2, f"ota2_loop: OTA gain {gain2:.4g}, beta {beta2:.4g}, (1/beta - 1) / A")

    if order == 2:
        params["c2"] = (figures["int2_gain"]["input_gain"], "int2_gain: x2 step over x1, settled by OTA2's own gain")
        params["e2"] = (0.0, "int2_gain: OTA2's finite gain is inside the measured c2")
        params["b2"] = (figures["int2_gain"]["dac_gain"], "int2_gain: x2 step over full scale from the DAC")

        # comparator's decision with its inputs at VCM sets only the tie
        zero = figures["int1_gain"]["zero_decision"]
        params["vosc"] = (1e-6 if zero > 0.5 else -1e-6,
                          "int1_gain: comparator decision with the second integrator held at VCM")
    else:
        dac = figures["int2_gain_ord3"]["dac_gain"]
        params["ciff_c1"] = (figures["int2_gain_ord3"]["input_gain"],
                             f"int2_gain with ORD3 high: x2 step over x1 (DAC step {dac:.3g} FS, parked)")
        params["ciff_c2"] = (figures["int3"]["gain"], "int3: x3 step over x2")
        for weight in ("f1", "f2", "f3"):
            params[f"ciff_{weight}"] = (figures["sum"][weight], f"sum: adder weight {weight} over u's")

        # INT3 is INT2's circuit without Cd2, on its own OTA2
        cg2 = CI2 / beta2 - CI2 - CS2 - CD2
        beta3 = CI3 / (CI3 + CS3 + cg2)
        params["l3"] = ((1.0 / beta3 - 1.0) / gain2, f"ota2_loop: OTA gain {gain2:.4g}, G {cg2 * 1e15:.4g} fF "
                                                      f"from OTA2's beta, beta3 {beta3:.4g}")
        scale = figures["full_scale"]
        range1 = figures["ota_swing"]["ota1_range_v"]
        range2 = figures["ota_swing"]["ota2_range_v"]
        params["x1_max"] = (range1 / scale, f"ota_swing: OTA1 holds {range1:.4g} V differential")
        params["x2_max"] = (range2 / scale, f"ota_swing: OTA2 holds {range2:.4g} V differential")
        params["x3_max"] = (range2 / scale, f"ota_swing: INT3's OTA2 holds {range2:.4g} V differential")

    if with_noise:
        sample = figures["int1_noise"]["sample_noise_uv"] * 1e-6
        ota1 = figures["int1_noise"]["ota_noise_uv"] * 1e-6
        cs2 = figures["int2_noise"]["cs_noise_uv"] * 1e-6
        ota2 = figures["int2_noise"]["ota_noise_uv"] * 1e-6

        # the frozen voltages of phase 1 with OTA1 holding G, both sides,
        # and OTA1's noise at G when phase 2 ends
        at_g = ota1 * beta1
        _, step2 = ota_steps(gain1, **network)
        q1 = math.hypot(sample, step2 * at_g)
        params["q1_rms"] = (q1, f"int1_noise: .noise, phase-1 network {sample * 1e6:.4g} uV (both sides, "
                                f"kT/C {figures['int1_noise'].get('ktc_noise_uv', float('nan')):.4g} uV), OTA1 "
                                f"network {ota1 * 1e6:.4g} uV at the output, {at_g * 1e6:.4g} uV at G, "
                                f"phase-2 step {step2:.3f}")

        # both sides and both phases of Cs2, plus OTA2's network, at x2
        second = params["c2"][0] if order == 2 else params["ciff_c1"][0]
        q2 = math.sqrt(2.0 * 2.0 * (second * cs2) ** 2 + ota2 ** 2)
        params["q2_rms"] = (q2, f"int2_noise: .noise, Cs2 {cs2 * 1e6:.4g} uV a side, OTA2 network {ota2 * 1e6:.4g} uV at the output")
        if order == 3:
            q3 = math.sqrt(2.0 * 2.0 * (params["ciff_c2"][0] * cs2) ** 2 + ota2 ** 2)
            params["q3_rms"] = (q3, "int2_noise: INT3 taken as INT2's circuit, Cs3 = Cs2 on its own OTA2")
    return params


def noise_deck_params(gain1, network):
    """Weights of the frozen voltages for the noise deck, from the CDS phase-table model."""
    steps = frozen_steps(gain1, **network)
    return {f"k_{name}": f"{value:.6g}" for name, value in steps.items()}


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


def model_figures(binary, params_path, out_path, plusargs, echo=True):
    """Run a built model and return its printed figures: ones, bits and the state peaks."""
    command = ["vvp", "-n", str(binary), f"+out={out_path}"] + plusargs
    if params_path is not None:
        command.append(f"+params={params_path}")
    result = subprocess.run(command, capture_output=True, text=True)
    if echo:
        sys.stdout.write("".join(f"irisum_model: vvp: {line}\n" for line in result.stdout.splitlines()))
    if result.returncode != 0 or "$finish" not in result.stdout + result.stderr:
        raise ModelError(f"model run failed ({result.returncode}):\n{result.stdout}{result.stderr}")
    figures = parse_figures(result.stdout)
    missing = [name for name in ("ones", "bits", "x1_peak", "x2_peak", "x3_peak") if name not in figures]
    if missing:
        raise ModelError(f"model run printed no {', '.join(missing)}")
    figures["ones"] = int(figures["ones"])
    figures["bits"] = int(figures["bits"])
    return figures


def run_binary(binary, params_path, out_path, plusargs, echo=True):
    """Run a built model and return its count of ones and of bits."""
    figures = model_figures(binary, params_path, out_path, plusargs, echo)
    return figures["ones"], figures["bits"]


def run_model(folder, params_path, out_path, plusargs):
    """Build the model in folder, run it and return its count of ones and of bits."""
    return run_binary(build_model(folder), params_path, out_path, plusargs)


def deck_figures(names, header, netlist, folder):
    """Run the named decks in order; the OTA1 network decks get the core's wiring."""
    figures = {"full_scale": full_scale()}
    wiring = None
    network = None
    for name in names:
        deck = DECKS[name]
        if not (ROOT / deck.path).is_file():
            allowed = os.environ.get("IRISUM_STAND_IN", "").split(",")
            if deck.stand_in and name in allowed:
                log(f"deck {name}: {deck.path} is not written; IRISUM_STAND_IN gives the plan's values")
                figures[name] = dict(deck.stand_in)
                continue
            raise ModelError(f"deck {name}: {deck.path} does not exist")
        files = {}
        params = dict(deck.params)
        if deck.wiring:
            if wiring is None:
                wiring = core_wiring(netlist)
                summary = wiring_summary(wiring)
                log("core wiring: " + ", ".join(f"{key} {value:.4g}" for key, value in summary.items()))
            files["core_wiring.spice"] = wiring_deck(wiring)
        if name == "int1_noise":
            network = integrator_network(summary, figures["ota1_loop"]["beta"])
            gain1 = 10 ** (figures["ota1_loop"]["ota_gain_db"] / 20)
            params.update(noise_deck_params(gain1, network))
            log("noise deck weights: " + ", ".join(f"{key} {value}" for key, value in params.items()))
        figures[name], run_dir = run_deck(name, deck.path, deck.figures, header, netlist, folder, params, files)
        if name == "ota_swing":
            figures[name] = swing_figures(run_dir / "ota_swing.txt")
            log("output ranges: " + ", ".join(f"{key} {value:.4g}" for key, value in figures[name].items()))
        if name == "int1_noise":
            text = (run_dir / "run.log").read_text(errors="replace")
            total, leaves = noise_parts(text, "phase-1 network breakdown")
            ota, rest = split_ota_noise(leaves)
            figures[name]["ktc_noise_uv"] = rest * 1e6
            figures[name]["sample_ota_uv"] = ota * 1e6
            log(f"phase-1 network {total * 1e6:.4g} uV: kT/C {rest * 1e6:.4g} uV, OTA1 and bias {ota * 1e6:.4g} uV")
    if wiring is not None and network is None and "ota1_loop" in figures:
        network = integrator_network(summary, figures["ota1_loop"]["beta"])
    if network is not None:
        figures["network"] = network
        log("phase-table capacitors: " + ", ".join(f"{key} {value * 1e15:.4g} fF" for key, value in network.items()))
    return figures


def model_parameters(names, folder, with_noise, order):
    header, netlist, _ = corner_environment()
    figures = deck_figures(names, header, netlist, folder)
    params = loop_parameters(figures, with_noise, order, figures.get("network"))
    return figures, params


def report_sampled_noise(figures):
    """The phase-1 network's noise without OTA1's part, differential, a side and in band."""
    ktc = figures["int1_noise"]["ktc_noise_uv"]
    print(f"ktc_noise_uv = {ktc:.4g}")
    print(f"ktc_side_uv = {ktc / math.sqrt(2.0):.4g}")
    print(f"ktc_band_uv = {ktc / math.sqrt(OSR):.4g}")


def save_parameters(params, path):
    report_parameters(params)
    write_parameters(params, path)
    return path


def command_sndr(args):
    _, _, folder = corner_environment()
    figures, params = model_parameters(SECOND_ORDER_DECKS + NOISE_DECKS, folder, True, 2)
    params_path = save_parameters(params, folder / "model_params.txt")
    report_sampled_noise(figures)
    bits_path = folder / "model_tone.txt"
    run_model(folder, params_path, bits_path,
              ["+input=tone", f"+amplitude={TONE_AMPLITUDE}", f"+bin={TONE_BIN}",
               f"+cycles={TONE_CYCLES}", f"+seed={NOISE_SEED}"])
    print(f"sndr_db = {tone_sndr(bits_path):.3f}")


def tone_sndr(bits_path):
    bits = irisum_spectrum.read_bitstream(bits_path)
    if len(bits) != TONE_CYCLES:
        raise ModelError(f"{bits_path}: {len(bits)} bits, expected {TONE_CYCLES}")
    return irisum_spectrum.bitstream_sndr(bits, TONE_BIN)


WHOLE_CIRCUIT_FIGURES = ("power_uw", "idda_ua", "iddd_ua", "irefp_ua", "irefn_ua", "ready_us")


def transistor_and_model(bench, deck_path, measure, order, deck_names):
    """Start the whole circuit, run the parameter decks and the model meanwhile, then measure."""
    header, netlist, folder = corner_environment()
    vdiff = environment_number("SIGNOFF_VDIFF")
    cycles = counted_cycles()
    transistors = Background(bench, deck_path, WHOLE_CIRCUIT_FIGURES, header, netlist, folder,
                             {"vdiff": vdiff}, cycles)
    try:
        figures = deck_figures(deck_names, header, netlist, folder)
        params = loop_parameters(figures, False, order, figures.get("network"))
        params_path = save_parameters(params, folder / "model_params.txt")
        model = model_figures(build_model(folder), params_path, folder / f"model_{bench}.txt",
                           [f"+u={vdiff / figures['full_scale']:.9g}", f"+cycles={cycles}", f"+order={order}"])
        printed, run_dir = transistors.wait()
    finally:
        transistors.stop()
    try:
        measured = measure(irisum_measure.read_wrdata(run_dir / f"{bench}.txt"), cycles)
    except irisum_measure.MeasureError as error:
        raise ModelError(f"{run_dir / (bench + '.txt')}: {error}") from None
    for name in WHOLE_CIRCUIT_FIGURES:
        print(f"{name} = {printed[name]:.6g}")
    for name, value in measured.items():
        print(f"{name} = {value:.6g}")
    print(f"model_ones = {model['ones']}")
    print(f"transistor_ones = {measured['ones']}")
    print(f"model_mean = {2.0 * model['ones'] / model['bits'] - 1.0:.6f}")
    print(f"delta_counts = {abs(model['ones'] - measured['ones'])}")
    return figures, model, measured


def command_dc(args):
    transistor_and_model("dc", "benches/dc.sp", irisum_measure.measure_dc, 2, SECOND_ORDER_DECKS)


def command_order3(args):
    figures, model, measured = transistor_and_model("order3", "benches/order3.sp", irisum_measure.measure_order3,
                                                    3, THIRD_ORDER_DECKS)
    model_peak = model["x3_peak"] * figures["full_scale"]
    if not model_peak > 0.0:
        raise ModelError("the model's x3 never leaves zero in the counted window")
    print(f"model_x3_peak_v = {model_peak:.6g}")
    print(f"transistor_x3_peak_v = {measured['x3_peak_v']:.6g}")
    print(f"x3_peak_ratio = {measured['x3_peak_v'] / model_peak:.6g}")


def window_error(bits, level, start=0, length=DC_CYCLES):
    """Error in % FS of the mean of length bits from start against level."""
    window = np.asarray(bits)[start:start + length]
    if len(window) != length:
        raise ModelError(f"{len(bits)} bits, too few for a window of {length} from bit {start}")
    return abs(irisum_measure.bitstream_mean(window) - level) * 100.0


def range_levels():
    steps = int(round(RANGE_LIMIT / RANGE_STEP))
    return [round(index * RANGE_STEP, 6) for index in range(-steps, steps + 1)]


def command_order3_model(args):
    _, _, folder = corner_environment()
    figures, quiet = model_parameters(THIRD_ORDER_DECKS + NOISE_DECKS, folder, False, 3)
    noisy = loop_parameters(figures, True, 3, figures.get("network"))
    quiet_path = save_parameters(quiet, folder / "model_params.txt")
    noisy_path = folder / "model_params_noise.txt"
    write_parameters(noisy, noisy_path)
    for name in ("q1_rms", "q2_rms", "q3_rms"):
        log(f"parameter {name} {noisy[name][0]:.6g} from {noisy[name][1]}")
        print(f"param_{name} = {noisy[name][0]:.6g}")
    report_sampled_noise(figures)
    binary = build_model(folder)
    tone = ["+input=tone", f"+amplitude={TONE_AMPLITUDE}", f"+bin={TONE_BIN}", f"+cycles={TONE_CYCLES}",
            f"+seed={NOISE_SEED}", "+order=3"]

    # tone without and with noise
    model_figures(binary, quiet_path, folder / "model_tone_quiet.txt", tone)
    sqnr = tone_sndr(folder / "model_tone_quiet.txt")
    model_figures(binary, noisy_path, folder / "model_tone.txt", tone)
    sndr = tone_sndr(folder / "model_tone.txt")

    # every DC input of the range
    worst, worst_level, peak = -1.0, None, 0.0
    for level in range_levels():
        bits_path = folder / "model_range.txt"
        result = model_figures(binary, quiet_path, bits_path, [f"+u={level}", f"+cycles={DC_CYCLES}", "+order=3"],
                            echo=False)
        error = window_error(read_bits(bits_path, DC_CYCLES), level)
        peak = max(peak, result["x3_peak"])
        log(f"range: u {level:+.2f} FS, {result['ones']} ones, error {error:.3f}% FS, x3 peak {result['x3_peak']:.3f} FS")
        if error > worst:
            worst, worst_level = error, level

    # overload, then the recovery window
    length = OVERLOAD_CYCLES + RECOVERY_DELAY + DC_CYCLES
    bits_path = folder / "model_recovery.txt"
    model_figures(binary, quiet_path, bits_path,
                  ["+input=step", f"+u={OVERLOAD_LEVEL}", f"+u_after={RECOVERY_LEVEL}",
                   f"+step_cycle={OVERLOAD_CYCLES}", f"+cycles={length}", "+order=3"])
    recovery = window_error(read_bits(bits_path, length), RECOVERY_LEVEL,
                            start=OVERLOAD_CYCLES + RECOVERY_DELAY)

    print(f"sqnr_db = {sqnr:.3f}")
    print(f"sndr_db = {sndr:.3f}")
    print(f"range_error_pct = {worst:.4f}")
    print(f"range_worst_fs = {worst_level:.2f}")
    print(f"range_x3_peak_fs = {peak:.4f}")
    print(f"recovery_error_pct = {recovery:.4f}")


def read_bits(path, count):
    """A model bitstream of exactly count bits."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such bitstream")
    text = path.read_text().split()
    if len(text) != count or any(bit not in ("0", "1") for bit in text):
        raise ModelError(f"{path}: expected {count} bits of 0 and 1")
    return np.array([int(bit) for bit in text])


def command_ota1_loop(args):
    """The ota1_loop bench: OTA1's loops with G's and S's wiring from the extracted core."""
    header, netlist, folder = corner_environment()
    wiring = core_wiring(netlist)
    summary = wiring_summary(wiring)
    deck = DECKS["ota1_loop"]
    figures, run_dir = run_deck("ota1_loop", deck.path, deck.figures + ("dm_pm_deg", "cm_pm_deg"),
                                header, netlist, folder, files={"core_wiring.spice": wiring_deck(wiring)})
    for name, value in summary.items():
        print(f"wiring_{name} = {value:.4g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def command_stream(args):
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    plusargs = [f"+cycles={args.cycles}", f"+seed={args.seed}", f"+order={args.order}"]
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


COMMANDS = {
    "sndr": command_sndr,
    "dc": command_dc,
    "order3": command_order3,
    "order3_model": command_order3_model,
    "ota1_loop": command_ota1_loop,
    "stream": command_stream,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("sndr", help="model_sndr bench: parameters, .noise, tone, SNDR")
    commands.add_parser("dc", help="dc bench: the whole circuit and the model over the same 256 decisions")
    commands.add_parser("order3", help="order3 bench: the same with ORDER high")
    commands.add_parser("order3_model", help="model_order3 bench: SQNR, SNDR, DC range and recovery")
    commands.add_parser("ota1_loop", help="ota1_loop bench: OTA1's loops with the core's wiring")
    stream = commands.add_parser("stream", help="a bitstream from the model")
    stream.add_argument("--out", required=True)
    stream.add_argument("--folder", default="build/model")
    stream.add_argument("--params", help="parameter file; ideal loop without it")
    stream.add_argument("--order", type=int, choices=(2, 3), default=2)
    stream.add_argument("--cycles", type=int, default=DC_CYCLES)
    stream.add_argument("--seed", type=int, default=NOISE_SEED)
    stream.add_argument("--u", type=float, default=0.0, help="DC input over full scale")
    stream.add_argument("--tone", action="store_true")
    stream.add_argument("--amplitude", type=float, default=TONE_AMPLITUDE)
    stream.add_argument("--bin", type=int, default=TONE_BIN)
    args = parser.parse_args(argv)
    try:
        COMMANDS[args.command](args)
    except (ModelError, irisum_measure.MeasureError, irisum_spectrum.SpectrumError) as error:
        print(f"irisum_model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
