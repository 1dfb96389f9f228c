"""Model parameters from block runs at one corner and sample, then INL, DNL and SNDR of the model."""

import itertools
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas import linearity, waveform  # noqa: E402

GAIN_LEVELS = 5                                   # VO levels of the gain runs in bench/model_blocks.sp
LEVEL_NAMES = {1: "plus", 0: "zero", -1: "minus"}

TRANSITION_RESOLUTION = 0.005                     # of an LSB
TRANSITION_MARGIN = 8                             # LSB beyond each end of the search
RAMP_HITS = 20                                    # conversions per LSB
RAMP_OVERRANGE = 32                               # LSB beyond each end
SINE_CONVERSIONS = 4096
SINE_CYCLES = 127
SINE_AMPLITUDE = 0.95                             # of VREF

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
NGSPICE_FAILURE = re.compile(r"(^\s*error|timestep too small|simulation\(s\) aborted|singular matrix"
                             r"|no such vector|not available or has zero length|fatal)", re.I | re.M)


class BenchError(RuntimeError):
    pass


# CORNER

class Corner:
    def __init__(self):
        self.header = setting("SIGNOFF_HEADER")
        self.netlist = setting("SIGNOFF_NETLIST")
        self.folder = setting("SIGNOFF_DIR")
        self.vdd = float(setting("SIGNOFF_VDD"))
        self.vcm = float(setting("SIGNOFF_VCM"))
        self.vref = float(setting("SIGNOFF_VREF"))
        seed = os.environ.get("SIGNOFF_SEED", "")
        self.seed = int(seed) if seed else 0
        with open(self.netlist) as handle:
            cells = handle.read()
        for cell in ("core", "ladder", "comparator", "bias", "powerdown", "phasegen"):
            if not re.search(rf"^\.subckt\s+{cell}\s", cells, re.M | re.I):
                raise BenchError(f"the netlist holds no {cell}")
        # The drawn core keeps the stage's nets as flat names, the schematic as a hierarchy.
        stage = "xcore.xstage_" if "xstage_t3" in cells else "xcore.xstage."
        self.plates = {"SAMPLING_TOP": stage + "t3", "SAMPLING_BOTTOM": stage + "b3", "INPUT_PLATE": stage + "b1"}
        with open(self.header) as handle:
            self.mismatch = re.search(r"^\.param\s+mc_mm_switch\s*=\s*1\b", handle.read(), re.I | re.M) is not None


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def top_level():
    """The analog top level without its block includes, which the netlist supplies."""
    with open(os.path.join(ROOT, "spice", "chacyra.spice")) as handle:
        return "".join(line for line in handle if not line.lower().startswith(".include"))


# NGSPICE

def fill(name, corner, fields=None):
    """A deck of bench/ with the corner's header and netlist and the given fields in place of @NAME@."""
    with open(os.path.join(ROOT, "bench", f"{name}.sp")) as handle:
        text = handle.read()
    fields = dict(fields or {}, HEADER=corner.header, NETLIST=corner.netlist)
    for key, value in fields.items():
        text = text.replace(f"@{key}@", value)
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise BenchError(f"bench/{name}.sp has fields that this bench does not fill: {', '.join(sorted(set(left)))}")
    return text


def run_ngspice(corner, name, text):
    """Run one deck in the corner's folder and return the figures that it echoes."""
    deck = os.path.join(corner.folder, f"{name}.sp")
    log = os.path.join(corner.folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(text)
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck], cwd=corner.folder, stdout=output,
                                stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {name}, see {log}")
    failure = NGSPICE_FAILURE.search(text)
    if failure:
        raise BenchError(f"{name}: '{failure.group(0).strip()}' in {log}")
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def require(found, names, deck):
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise BenchError(f"{deck} gave no {', '.join(missing)}")
    return [found[name] for name in names]


# CAPACITORS, GAIN AND NOISE

def measure_blocks(corner):
    found = run_ngspice(corner, "model_blocks", fill("model_blocks", corner, corner.plates))
    names = ["c1_odd", "c1_even", "c2", "c3", "x_total_odd", "x_total_even", "c_bottom", "c_sample",
             "sample_noise", "residue_noise"]
    c1_odd, c1_even, c2, c3, total_odd, total_even, c_bottom, c_sample, sample_noise, residue_noise = require(
        found, names, "model_blocks")
    levels = require(found, [f"level_{index}" for index in range(1, GAIN_LEVELS + 1)], "model_blocks")
    gains = require(found, [f"gain_{index}" for index in range(1, GAIN_LEVELS + 1)], "model_blocks")
    for name, value in (("c1_odd", c1_odd), ("c1_even", c1_even), ("c2", c2), ("c3", c3)):
        if not 0.5e-12 < value < 2e-12:
            raise BenchError(f"{name} reads {value:.4g} F, no stage capacitor")
    if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise BenchError(f"the gain runs did not move VO in order: {levels}")
    parameters = {
        "c1_odd": c1_odd,
        "c1_even": c1_even,
        "c2": c2,
        "c3": c3,
        "cp": (total_odd - c1_odd - c2 + total_even - c1_even - c3) / 2,
        "c_bottom": c_bottom,
        "c_sample": c_sample,
        "noise_sample": sample_noise,
        # The model adds this to each new residue, which the next transfer doubles, whereas the
        # charge sampled on the capacitor reaches the next residue once, so half is taken.
        "noise_residue": residue_noise / 2,
    }
    for index, (level, gain) in enumerate(zip(levels, gains), 1):
        parameters[f"gain_vo_{index}"] = level
        parameters[f"gain_db_{index}"] = gain
    return parameters, {"sample_noise": sample_noise, "residue_noise": residue_noise}


# THRESHOLDS

def measure_thresholds(corner):
    """Both switching levels from the bisection of bench/model_thresholds.sp."""
    found = run_ngspice(corner, "model_thresholds", fill("model_thresholds", corner))
    names = ["tap_hi", "tap_lo", "bracket_low_hi", "bracket_low_lo", "bracket_high_hi", "bracket_high_lo",
             "vth_hi", "vth_lo"]
    values = dict(zip(names, require(found, names, "model_thresholds")))
    for side in ("hi", "lo"):
        if values[f"bracket_low_{side}"] > corner.vdd / 2 or values[f"bracket_high_{side}"] < corner.vdd / 2:
            raise BenchError(f"the {side} comparator does not switch within 40 mV of its tap")
    return {"vth_hi": values["vth_hi"], "vth_lo": values["vth_lo"]}, (values["tap_hi"], values["tap_lo"])


# STAGE OFFSETS

PHASE_TIME = 1.25e-6
FIRST_EDGES = [2.5e-6, 10e-6, 17.5e-6]           # P4 of each conversion in bench/model_stage.sp
DECISION_MARGIN = 10e-3                          # overdrive beyond which a decision must follow the residue, V
OFFSET_SPREAD = 3e-3                             # largest offset of one parity from the parity's mean, V
PLAN_STEP = 0.002                                # input grid of the stage plan, of VREF
PLAN_RESIDUES = (0.5, 0.55, 0.6, 0.7, 0.8, 0.95)  # largest residue a plan may reach, of VREF, tried in turn
PLAN_MARGIN = 0.03                               # least distance of a planned decision from a threshold, of VREF


def decisions(start, upper, lower, count=3):
    """The first decisions of an ideal conversion and the residues they are made on, all of VREF."""
    residue, digits, residues = start, [], []
    for _ in range(count):
        digit = 1 if residue > upper else (0 if residue > lower else -1)
        digits.append(digit)
        residues.append(residue)
        residue = 2 * residue - digit
    return digits, residues


def plan_inputs(upper, lower):
    """Inputs of the three stage conversions, of VREF from VCM, for thresholds upper and lower.

    The first decisions of the three are +1, 0 and -1, and P6 (even) and P7 (odd) apply every
    level once between them, so each offset is taken with a mixed history. The residues are
    kept as small as a plan allows, because the offset of a transfer also grows with its
    residue: the first bound whose best plan keeps every decision PLAN_MARGIN from both
    thresholds is taken, or else the plan with the widest margin of any bound.
    """
    if not -1 < lower < upper < 1:
        raise BenchError(f"thresholds at {upper:.3f} and {lower:.3f} of VREF leave no plan")
    widest = None
    for bound in PLAN_RESIDUES:
        # the best input of each first decision for each pair of later decisions
        best = {}
        steps = int(round(bound / PLAN_STEP))
        for index in range(-steps, steps + 1):
            start = index * PLAN_STEP
            digits, residues = decisions(start, upper, lower)
            if max(abs(value) for value in residues) > bound:
                continue
            margin = min(min(abs(value - upper), abs(value - lower)) for value in residues)
            key = tuple(digits)
            if key not in best or margin > best[key][0]:
                best[key] = (margin, start)
        chosen = None
        for high, middle, low in itertools.product(*[[key for key in best if key[0] == first] for first in (1, 0, -1)]):
            if {high[1], middle[1], low[1]} != {1, 0, -1} or {high[2], middle[2], low[2]} != {1, 0, -1}:
                continue
            margin = min(best[key][0] for key in (high, middle, low))
            if chosen is None or margin > chosen[0]:
                chosen = (margin, [best[key][1] for key in (high, middle, low)])
        if chosen and chosen[0] >= PLAN_MARGIN:
            return chosen[1], chosen[0]
        if chosen and (widest is None or chosen[0] > widest[0]):
            widest = chosen
    if widest:
        return widest[1], widest[0]
    raise BenchError(f"no stage plan for thresholds at {upper:.3f} and {lower:.3f} of VREF")


class ChargeBalance:
    """The model's charge balance at X, the same arithmetic as model/chacyra_model.sv."""

    def __init__(self, parameters):
        self.p = parameters
        points = sorted((key for key in parameters if key.startswith("gain_vo_")), key=lambda k: int(k[8:]))
        self.levels = [parameters[key] for key in points]
        self.gains = [parameters["gain_db_" + key[8:]] for key in points]
        self.inverse = [math.exp(-math.log(10) / 20 * gain) for gain in self.gains]
        self.slopes = [math.log(10) / 20 * (self.gains[i + 1] - self.gains[i]) / (self.levels[i + 1] - self.levels[i])
                       for i in range(len(self.levels) - 1)] + [0.0]

    def inverse_gain_integral(self, lower, upper):
        levels, inverse, last = self.levels, self.inverse, len(self.levels) - 1
        total = 0.0
        if lower < levels[0]:
            total += (min(upper, levels[0]) - lower) * inverse[0]
        if upper > levels[last]:
            total += (upper - max(lower, levels[last])) * inverse[last]
        for i in range(last):
            start, stop = max(lower, levels[i]), min(upper, levels[i + 1])
            if stop <= start:
                continue
            left = inverse[i] * math.exp(-self.slopes[i] * (start - levels[i]))
            if self.slopes[i] == 0:
                total += (stop - start) * left
            else:
                right = inverse[i] * math.exp(-self.slopes[i] * (stop - levels[i]))
                total += (left - right) / self.slopes[i]
        return total

    def summing_node(self, residue):
        vcm = self.p["vcm"]
        if residue >= 0:
            return -self.inverse_gain_integral(vcm, vcm + residue)
        return self.inverse_gain_integral(vcm + residue, vcm)

    def balance(self, c1, charge, ct, vdac, guess):
        cp = self.p["cp"]
        following = guess
        for _ in range(2):
            following = ((c1 + ct + cp) * self.summing_node(following) - ct * vdac - charge) / c1
        return following

    def transfer(self, c1, residue, held, ct, vdac, previous_level):
        cp = self.p["cp"]
        x = self.summing_node(residue)
        charge = c1 * (x - residue) + cp * x - ct * held + self.p["c_bottom"] * (residue - previous_level)
        return self.balance(c1, charge, ct, vdac, residue + ct / c1 * (held - vdac))

    def first_transfer(self, sampled, vdac):
        return self.balance(self.p["c1_odd"], -self.p["c_sample"] * sampled, self.p["c2"], vdac, 2 * sampled - vdac)


def measure_offsets(corner, parameters):
    """The offset of each transfer against the charge balance of the residue before it.

    Each of the three conversions gives P5 at one first decision, P6 (even) and P7 (odd). The
    inputs are planned for the measured thresholds, so a comparator on the wrong tap still gives
    every level.
    """
    names = ["vo", "hi", "lo", "vin", "vcm", "vrefp", "vrefn"]
    inputs, margin = plan_inputs((parameters["vth_hi"] - corner.vcm) / corner.vref,
                                 (parameters["vth_lo"] - corner.vcm) / corner.vref)
    fields = {"TOP": top_level()}
    fields.update({f"INPUT_{index}": f"{{vcm+{value:.4f}*vref}}" for index, value in enumerate(inputs)})
    run_ngspice(corner, "model_stage", fill("model_stage", corner, fields))
    times, values = waveform.read_wrdata(os.path.join(corner.folder, "model_stage.txt"), names)
    at = lambda name, when: waveform.value_at(times, values[name], when)  # noqa: E731

    middle = FIRST_EDGES[0] + 2e-6
    vcm, vrefp, vrefn = at("vcm", middle), at("vrefp", middle), at("vrefn", middle)
    parameters.update(vcm=vcm, vref=(vrefp - vrefn) / 2)
    balance = ChargeBalance(parameters)
    levels = {1: parameters["vref"], 0: 0.0, -1: -parameters["vref"]}

    offsets = {"first": {}, "even": {}, "odd": {}}
    first_errors = []
    for start in FIRST_EDGES:
        # Phase k (4 to 7) ends at the edge start + (k - 3) * 1.25 us.
        residues, digits = {}, {}
        for phase in range(4, 8):
            edge = start + (phase - 3) * PHASE_TIME + 2.5e-9
            residues[phase] = at("vo", edge - 5e-9) - vcm
            if phase == 7:
                break
            high, low = at("hi", edge + 0.5e-6) > corner.vdd / 2, at("lo", edge + 0.5e-6) > corner.vdd / 2
            if high and not low:
                raise BenchError(f"the upper comparator decided high and the lower one low after P{phase}")
            # A latch that holds its old value against a clear overdrive means a strobe was lost.
            for name, decided in (("vth_hi", high), ("vth_lo", low)):
                overdrive = residues[phase] + vcm - parameters[name]
                if abs(overdrive) > DECISION_MARGIN and decided != (overdrive > 0):
                    raise BenchError(f"the comparator on {name[4:]} missed a decision at the end of P{phase}, "
                                     f"{overdrive * 1e3:.1f} mV from its threshold")
            digits[phase] = 1 if high else (0 if low else -1)
        sampled = at("vin", start - 0.5e-6) - vcm
        first_errors.append(residues[4] - sampled)
        offsets["first"].setdefault(digits[4], []).append(
            residues[5] - balance.first_transfer(sampled, levels[digits[4]]))
        offsets["even"].setdefault(digits[5], []).append(residues[6] - balance.transfer(
            parameters["c1_even"], residues[5], residues[5], parameters["c3"], levels[digits[5]], levels[digits[4]]))
        offsets["odd"].setdefault(digits[6], []).append(residues[7] - balance.transfer(
            parameters["c1_odd"], residues[6], residues[6], parameters["c2"], levels[digits[6]], levels[digits[5]]))

    spread = 0.0
    for parity, found in offsets.items():
        missing = [LEVEL_NAMES[level] for level in LEVEL_NAMES if level not in found]
        if missing:
            raise BenchError(f"the stage run gave no {parity} transfer at the {', '.join(missing)} level")
        for level, measured in found.items():
            parameters[f"offset_{parity}_{LEVEL_NAMES[level]}"] = sum(measured) / len(measured)
        every = [value for measured in found.values() for value in measured]
        mean = sum(every) / len(every)
        spread = max(spread, max(abs(value - mean) for value in every))
    if spread > OFFSET_SPREAD:
        raise BenchError(f"the stage offsets of one parity differ by up to {spread * 1e3:.2f} mV from their mean")
    return spread, first_errors, inputs, margin


def extract(corner):
    """Every model parameter from the block runs of this corner and sample."""
    parameters, noise = measure_blocks(corner)
    thresholds, taps = measure_thresholds(corner)
    parameters.update(thresholds)
    spread, first_errors, inputs, margin = measure_offsets(corner, parameters)
    path = write_parameters(corner, "model_params.txt", parameters)
    return parameters, path, dict(noise, tap_hi=taps[0], tap_lo=taps[1], offset_spread=spread,
                                  first_residue_errors=first_errors, stage_inputs=inputs, stage_margin=margin)


def write_parameters(corner, name, parameters, noise=True):
    path = os.path.join(corner.folder, name)
    with open(path, "w") as handle:
        for key, value in parameters.items():
            if not noise and key.startswith("noise_"):
                value = 0.0
            handle.write(f"{key} {value:.9g}\n")
    return path


# MODEL IN ICARUS

def compile_model(corner):
    binary = os.path.join(corner.folder, "model_tb.vvp")
    sources = [os.path.join(ROOT, name) for name in ("bench/model_tb.sv", "model/chacyra_model.sv", "rtl/sequencer.sv")]
    result = subprocess.run(["iverilog", "-g2012", "-s", "model_tb", "-o", binary] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr.strip()}")
    return binary


def run_vvp(corner, binary, params_path, name, arguments):
    """One model run in Icarus; returns the path of the file that it wrote."""
    output = os.path.join(corner.folder, f"model_{name}_codes.txt")
    if os.path.exists(output):
        os.remove(output)
    command = ["vvp", "-n", binary, f"+model_params={params_path}", f"+model_seed={corner.seed + 1}",
               f"+codes={output}"] + arguments
    result = subprocess.run(command, capture_output=True, text=True)
    with open(os.path.join(corner.folder, f"model_{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower() or not os.path.exists(output):
        raise BenchError(f"the model's {name} run failed, see model_{name}.log")
    return output


def run_model(corner, binary, params_path, name, arguments, count):
    path = run_vvp(corner, binary, params_path, name, arguments)
    with open(path) as handle:
        codes = [int(line) for line in handle if line.strip()]
    if len(codes) != count:
        raise BenchError(f"the model's {name} run gave {len(codes)} codes for {count} conversions")
    return codes


def static_linearity(corner, binary, parameters):
    """INL and DNL of the noise-free model from the input at every code transition."""
    quiet = write_parameters(corner, "model_params_noiseless.txt", parameters, noise=False)
    lsb = 2 * parameters["vref"] / 1024
    low = parameters["vcm"] - parameters["vref"] - TRANSITION_MARGIN * lsb
    high = parameters["vcm"] + parameters["vref"] + TRANSITION_MARGIN * lsb
    path = run_vvp(corner, binary, quiet, "transitions",
                   ["+shape=transitions", f"+low={low:.9f}", f"+high={high:.9f}",
                    f"+resolution={TRANSITION_RESOLUTION * lsb:.12g}"])
    with open(path) as handle:
        transitions = linearity.parse_transitions(handle.read().splitlines())
    return linearity.transition_dnl_inl(transitions)


def noisy_figures(corner, binary, params_path, parameters):
    """The code-density ramp and the sine, both with the model's noise."""
    lsb = 2 * parameters["vref"] / 1024
    conversions = (1024 + 2 * RAMP_OVERRANGE) * RAMP_HITS
    low = parameters["vcm"] - parameters["vref"] - RAMP_OVERRANGE * lsb
    high = parameters["vcm"] + parameters["vref"] + RAMP_OVERRANGE * lsb
    ramp = run_model(corner, binary, params_path, "ramp",
                     ["+shape=ramp", f"+conversions={conversions}", f"+low={low:.9f}", f"+high={high:.9f}"],
                     conversions)
    dnl, inl = linearity.dnl_inl(linearity.histogram(ramp))
    sine = run_model(corner, binary, params_path, "sine",
                     ["+shape=sine", f"+conversions={SINE_CONVERSIONS}", f"+cycles={SINE_CYCLES}",
                      f"+centre={parameters['vcm']:.9f}", f"+amplitude={SINE_AMPLITUDE * parameters['vref']:.9f}"],
                     SINE_CONVERSIONS)
    return linearity.worst(inl), linearity.worst(dnl), linearity.sndr_db(sine, SINE_CYCLES)


def main():
    corner = Corner()
    parameters, params_path, extra = extract(corner)
    binary = compile_model(corner)
    dnl, inl = static_linearity(corner, binary, parameters)

    for name in ("c1_odd", "c1_even", "c2", "c3", "cp", "c_bottom", "c_sample"):
        print(f"{name}_ff = {parameters[name] * 1e15:.3f}")
    for index in range(1, GAIN_LEVELS + 1):
        print(f"gain_{index}_db = {parameters[f'gain_db_{index}']:.3f}")
    for parity in ("first", "odd", "even"):
        for level in ("plus", "zero", "minus"):
            print(f"offset_{parity}_{level}_mv = {parameters[f'offset_{parity}_{level}'] * 1e3:.4f}")
    print(f"offset_spread_mv = {extra['offset_spread'] * 1e3:.4f}")
    for index, (value, error) in enumerate(zip(extra["stage_inputs"], extra["first_residue_errors"])):
        print(f"stage_input_{index}_vref = {value:.4f}")
        print(f"first_residue_error_{index}_mv = {error * 1e3:.4f}")
    print(f"stage_plan_margin_vref = {extra['stage_margin']:.4f}")
    print(f"vth_hi_mv = {(parameters['vth_hi'] - parameters['vcm']) * 1e3:.3f}")
    print(f"vth_lo_mv = {(parameters['vth_lo'] - parameters['vcm']) * 1e3:.3f}")
    print(f"comparator_offset_hi_mv = {(parameters['vth_hi'] - extra['tap_hi']) * 1e3:.3f}")
    print(f"comparator_offset_lo_mv = {(parameters['vth_lo'] - extra['tap_lo']) * 1e3:.3f}")
    print("# ngspice has no periodic noise analysis, so both noise figures are estimates from .noise")
    print(f"sample_noise_uv = {extra['sample_noise'] * 1e6:.2f}")
    print(f"residue_noise_uv = {extra['residue_noise'] * 1e6:.2f}")
    print(f"inl_lsb = {linearity.worst(inl):.4f}")
    print(f"dnl_lsb = {linearity.worst(dnl):.4f}")

    # The noisy ramp and the sine serve the corners' nominal runs, where SNDR is judged.
    if corner.mismatch:
        print("# a mismatch sample: the noisy ramp and the sine run only in the corners' nominal runs")
        return
    ramp_inl, ramp_dnl, sndr = noisy_figures(corner, binary, params_path, parameters)
    print(f"ramp_inl_lsb = {ramp_inl:.4f}")
    print(f"ramp_dnl_lsb = {ramp_dnl:.4f}")
    print(f"sndr_db = {sndr:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, linearity.LinearityError, waveform.WaveformError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
