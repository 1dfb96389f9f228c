"""Model parameters from block runs at one corner and sample, then INL, DNL and SNDR of the model."""

import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas import linearity, waveform  # noqa: E402

PHASES = ["RST", "B1IN", "B1VO", "T2X", "T2CM", "B2IN", "B2VO", "B2P", "B2M", "B2N",
          "T3X", "T3CM", "B3VO", "B3P", "B3M", "B3N"]
ODD = ["B1VO", "T2X", "B2P", "T3CM", "B3VO"]      # C2 transfers, C3 samples VO
EVEN = ["B1VO", "T3X", "B3P", "T2CM", "B2VO"]     # C3 transfers, C2 samples VO
BOTTOM = ["B1VO", "T2X", "B2M", "T3CM", "B3P"]   # C3's bottom plate alone on VREFP
SAMPLING = ["RST", "B1IN", "T2X", "B2IN", "T3CM", "B3M"]
GAIN_LEVELS = [0.4, 0.65, 0.9, 1.15, 1.4]         # VO of the gain runs, V

COARSE_STEP = 4e-3                                # threshold search, V
COARSE_STEPS = 32
FINE_STEPS = 16
TOGGLE_BAND = 10e-3                               # widest band of decisions both ways, V
STROBE_PERIOD = 1.25e-6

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
        if "xstage_t3" in cells:
            self.sampling_plates = ("xcore.xstage_t3", "xcore.xstage_b3")
        else:
            self.sampling_plates = ("xcore.xstage.t3", "xcore.xstage.b3")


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


def references():
    return """* SUPPLY AND REFERENCES
vdda VDDA 0 {vdd}
ven EN 0 {vdd}
vrstn RSTN 0 {vdd}
vrefp_set refp_src 0 {vcm+vref}
rrefp refp_src refp_board 50
crefp refp_board 0 100n
vrefp_ac VREFP refp_board 0
vvcm_set vcm_src 0 {vcm}
rvcm vcm_src VCM 50
cvcm VCM 0 100n
vrefn_set refn_src 0 {vcm-vref}
rrefn refn_src VREFN 50
crefn VREFN 0 100n
vvin vin_src 0 dc {vcm} ac 0
rvin vin_src VIN 1k
"""


def configure(closed, vdd):
    return "\n".join(f"alter v{phase.lower()} dc={vdd if phase in closed else 0}" for phase in PHASES)


# CAPACITORS, GAIN AND NOISE

def blocks_deck(corner):
    phase_sources = "\n".join(f"v{phase.lower()} {phase} 0 0" for phase in PHASES)
    capacitors = []
    for tag, closed, transfer in (("odd", ODD, "c2"), ("even", EVEN, "c3")):
        capacitors.append(f"""{configure(closed, corner.vdd)}
alter vvo acmag=1
ac lin 1 1k 1k
let tmp = imag(i(vxac)) / (2 * pi * 1k)
echo "c1_{tag} = $&tmp"
alter vvo acmag=0
alter vrefp_ac acmag=1
ac lin 1 1k 1k
let tmp = imag(i(vxac)) / (2 * pi * 1k)
echo "{transfer} = $&tmp"
alter vrefp_ac acmag=0
alter vxac acmag=1
ac lin 1 1k 1k
let tmp = -imag(i(vxac)) / (2 * pi * 1k)
echo "x_total_{tag} = $&tmp"
alter vxac acmag=0""")
    gains = []
    for index, level in enumerate(GAIN_LEVELS):
        gains.append(f"""alter vshift dc={level - corner.vcm:.4f}
op
let tmp = v(VO)
echo "level_{index} = $&tmp"
ac lin 1 10m 10m
let tmp = db(v(OUT) / v(X))
echo "gain_{index} = $&tmp\"""")
    top, bottom = corner.sampling_plates
    return f"""model blocks: capacitors, gain and noise of the stage
.include {corner.header}
* KLU breaks .noise, so this deck uses the default solver.
.option sparse
.include {corner.netlist}

{references()}
* PHASES
{phase_sources}

* BLOCKS
* In the order of the top level, so that every device takes its mismatch draw from there.
xbias VBN VBP PD PDB VDDA 0 bias
xpowerdown EN RSTN PD PDB VBN VBP VDDA 0 powerdown
xladder VREFP VREFN VTH_HI VTH_LO PD PDB VDDA 0 ladder
xcomp_hi VO VTH_HI 0 HI HI_B VALID_HI VDDA 0 comparator
xcomp_lo VO VTH_LO 0 LO LO_B VALID_LO VDDA 0 comparator
xcore VIN VREFP VCM VREFN X OUT VO {' '.join(PHASES)} VBN VDDA 0 core

* LOOP
* The inductor closes the op-amp's DC loop from OUT to X and is open at the AC frequencies.
* For the capacitances X and VO are held at their own operating point by sources, so the
* current into X measures the coupling from VO, VREFP or X itself.
rlink OUT VO 1m
lfb OUT FB 1e9
vshift FB X dc 0 ac 0
rhold X XH 1e12
vxac XH 0 dc 0 ac 0
rvo vo_src VO 1e12
vvo vo_src 0 dc {{vcm}} ac 0

.control
set num_threads=1

* CAPACITORS
{configure(ODD, corner.vdd)}
op
let tmp = v(X)
set x_rest = $&tmp
let tmp = v(VO)
set vo_rest = $&tmp
alter vxac dc=$x_rest
alter vvo dc=$vo_rest
alter rvo 1m
alter rhold 1m
{chr(10).join(capacitors)}
{configure(BOTTOM, corner.vdd)}
alter vrefp_ac acmag=1
ac lin 1 1k 1k
let tmp = imag(i(vxac)) / (2 * pi * 1k)
echo "c_bottom = $&tmp"
alter vrefp_ac acmag=0
{configure(SAMPLING, corner.vdd)}
alter vvin acmag=1
ac lin 1 1k 1k
let tmp = imag(i(vxac)) / (2 * pi * 1k)
echo "c_sample = $&tmp"
alter vvin acmag=0
alter rvo 1e12
alter rhold 1e12

* GAIN
{configure(ODD, corner.vdd)}
alter vshift acmag=1
{chr(10).join(gains)}

* NOISE ACROSS THE SAMPLING CAPACITOR
alter vshift dc=0
noise v({bottom}, {top}) vshift dec 10 1k 1g
let tmp = onoise_total
echo "sampled_noise = $&tmp"
.endc
.end
"""


def measure_blocks(corner):
    found = run_ngspice(corner, "model_blocks", blocks_deck(corner))
    c1_odd, c1_even, c2, c3, total_odd, total_even, c_bottom, c_sample, noise = require(
        found, ["c1_odd", "c1_even", "c2", "c3", "x_total_odd", "x_total_even", "c_bottom", "c_sample",
                "sampled_noise"], "model_blocks")
    levels = require(found, [f"level_{index}" for index in range(len(GAIN_LEVELS))], "model_blocks")
    gains = require(found, [f"gain_{index}" for index in range(len(GAIN_LEVELS))], "model_blocks")
    for name, value in (("c1", c1_odd), ("c2", c2), ("c3", c3)):
        if not 0.5e-12 < value < 2e-12:
            raise BenchError(f"{name} reads {value:.4g} F, no stage capacitor")
    if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise BenchError(f"the gain runs did not move VO in order: {levels}")
    parameters = {
        "c1": (c1_odd + c1_even) / 2,
        "c2": c2,
        "c3": c3,
        "cp": (total_odd - c1_odd - c2 + total_even - c1_even - c3) / 2,
        "c_bottom": c_bottom,
        "c_sample": c_sample,
        # The model adds its noise to each residue, which the next transfer doubles, whereas the
        # charge sampled on the capacitor reaches the residue once, so half of it is taken.
        "noise_rms": noise / 2,
    }
    for index, (level, gain) in enumerate(zip(levels, gains), 1):
        parameters[f"gain_vo_{index}"] = level
        parameters[f"gain_db_{index}"] = gain
    return parameters


# THRESHOLDS

def staircase(start, step, count):
    """PWL points that hold each level for one strobe and move 0.3 us after it."""
    points = [f"0 {start:.6f}"]
    for index in range(1, count):
        when = index * STROBE_PERIOD - 0.95e-6
        points.append(f"{when * 1e6:.4f}u {start + (index - 1) * step:.6f}")
        points.append(f"{(when + 1e-9) * 1e6:.4f}u {start + index * step:.6f}")
    return " ".join(points)


def thresholds_deck(corner, starts, step, count):
    return f"""model thresholds: comparator switching levels on the ladder taps
.include {corner.header}
.include {corner.netlist}

{references()}
* BLOCKS
* In the order of the top level, where the stage comes after the comparators, so each device
* takes its mismatch draw from there. The stage itself is left out, as it would take four fifths
* of this run's time.
xbias VBN VBP PD PDB VDDA 0 bias
xpowerdown EN RSTN PD PDB VBN VBP VDDA 0 powerdown
xladder VREFP VREFN VTH_HI VTH_LO PD PDB VDDA 0 ladder
xcomp_hi VOH VTH_HI STROBE HI HI_B VALID_HI VDDA 0 comparator
xcomp_lo VOL VTH_LO STROBE LO LO_B VALID_LO VDDA 0 comparator

* RESIDUE STAND-INS
* Each comparator has its own staircase, one level a strobe, so both searches run at once.
vvoh voh_src 0 pwl({staircase(starts[0], step, count)})
rvoh voh_src VOH 1k
xcvoh VOH 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
vvol vol_src 0 pwl({staircase(starts[1], step, count)})
rvol vol_src VOL 1k
xcvol VOL 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29

* STROBE DRIVER
* Reset for 5 ns at the start of each 1.25 us period, as in the converter.
vstb stb_src 0 pulse(0 {{vdd}} 0 0.5n 0.5n 5n {STROBE_PERIOD * 1e6}u)
rstb stb_src STB_G 100
xstb_p STROBE STB_G VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstb_n STROBE STB_G 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* At the default trtol of 7 some strobes were taken in too few steps and a decision 8 mV from
* the threshold came out wrong at ss_cold, so this deck runs at trtol 1 as the stage run does.
.option trtol=1

.control
set num_threads=1
save v(HI) v(LO) v(VOH) v(VOL) v(VTH_HI) v(VTH_LO)
tran 10n {count * STROBE_PERIOD * 1e6:.4f}u
wrdata model_thresholds.txt v(HI) v(LO) v(VOH) v(VOL) v(VTH_HI) v(VTH_LO)
.endc
.end
"""


def switching_bracket(decisions, start, step, what):
    """The highest level below the switch of a staircase, whose level k is start + k * step.

    None when the comparator decides high at the first level or low at the last. Near its
    threshold a comparator may decide both ways over a narrow band; the switch is then taken
    where as many levels lie below it as it decided low, which is the first switch when the
    decisions are monotonic. A band wider than TOGGLE_BAND is refused.
    """
    if not decisions or step <= 0:
        raise BenchError(f"{what} has no decisions or no step")
    if decisions[0] or not decisions[-1]:
        return None
    first_high = decisions.index(True)
    last_low = len(decisions) - 1 - decisions[::-1].index(False)
    if last_low > first_high and (last_low - first_high + 1) * step > TOGGLE_BAND:
        raise BenchError(f"{what} decided both ways over {(last_low - first_high + 1) * step * 1e3:.2f} mV")
    return start + (decisions.count(False) - 1) * step


def search_thresholds(corner):
    """Switching level of each comparator on its own staircase, coarse then fine.

    The coarse search is centred on the ideal taps. A comparator that does not switch there is
    searched again around the tap voltage that the run found.
    """
    names = ["hi", "lo", "voh", "vol", "tap_hi", "tap_lo"]
    centres = [corner.vcm + corner.vref / 4, corner.vcm - corner.vref / 4]
    width = COARSE_STEP * COARSE_STEPS

    def staircase_run(stage, starts, step, count):
        run_ngspice(corner, f"model_thresholds_{stage}", thresholds_deck(corner, starts, step, count))
        times, values = waveform.read_wrdata(os.path.join(corner.folder, "model_thresholds.txt"), names)
        brackets = []
        for side, start in zip(("hi", "lo"), starts):
            # Each decision is read 1 us after its strobe, just before the level moves.
            decisions = [waveform.value_at(times, values[side], index * STROBE_PERIOD + 1e-6) > corner.vdd / 2
                         for index in range(count)]
            brackets.append(switching_bracket(decisions, start, step, f"the {side} comparator's {stage} search"))
        taps = [waveform.value_at(times, values[name], 1e-6) for name in ("tap_hi", "tap_lo")]
        return brackets, taps

    starts = [centre - width / 2 for centre in centres]
    brackets, taps = staircase_run("coarse", starts, COARSE_STEP, COARSE_STEPS + 1)
    if None in brackets:
        starts = [tap - width / 2 for tap in taps]
        brackets, taps = staircase_run("recentred", starts, COARSE_STEP, COARSE_STEPS + 1)
        for side, bracket in zip(("hi", "lo"), brackets):
            if bracket is None:
                raise BenchError(f"the {side} comparator did not switch within {width * 500:.0f} mV of its tap")
    # The fine search spans one and a half coarse steps either side of the coarse switching level,
    # since a comparator that decides both ways near it may switch a little above or below.
    step = COARSE_STEP / FINE_STEPS
    brackets, taps = staircase_run("fine", [bracket - COARSE_STEP for bracket in brackets], step,
                                   3 * FINE_STEPS + 1)
    for side, bracket in zip(("hi", "lo"), brackets):
        if bracket is None:
            raise BenchError(f"the {side} comparator did not switch inside its fine search")
    levels = [bracket + step / 2 for bracket in brackets]
    return {"vth_hi": levels[0], "vth_lo": levels[1]}, taps


# STAGE OFFSET

STAGE_FIRST_EDGE = 2.5e-6        # rising edge into P4
STAGE_LAST_PHASE = 11            # the run stops after the decision that ends it
DECISION_MARGIN = 10e-3          # overdrive beyond which a decision must follow the residue, V
OFFSET_SPREAD = 3e-3             # largest offset of one phase from its parity's mean, V
STAGE_INPUT = 0.2               # of VREF above VCM, which keeps P5 to P7 in range even with a threshold at 3/4 VREF


def stage_deck(corner):
    launch = STAGE_FIRST_EDGE - 1.25e-6
    edges = {"first": launch + 2.5e-9, "conv": launch + 2.5e-6 + 2.5e-9, "idle": launch + 12.5e-6 + 2.5e-9}

    def step(when, rising):
        low, high = ("0", "{vdd}") if rising else ("{vdd}", "0")
        return f"{when * 1e6:.4f}u {low} {(when + 1e-9) * 1e6:.4f}u {high}"

    stop = STAGE_FIRST_EDGE + (STAGE_LAST_PHASE - 3) * 1.25e-6 + 0.6e-6
    return f"""model stage: one conversion of the whole analog top with the modes from sources
.include {corner.header}
.include {corner.netlist}
{top_level()}
* SUPPLY, CLOCK AND CONTROLS
* The run starts from the operating point with the macro enabled, so the bias is settled from
* the start. A release from a dead bias 4.8 us before P4 gave the same offsets within 0.02 mV.
vvdda VDDA 0 {{vdd}}
vclk clk_src 0 pulse(0 {{vdd}} 0 5n 5n 1.245u 2.5u)
rclk clk_src CLK 1k
ven en_src 0 {{vdd}}
ren en_src EN 1k
vrstn rstn_src 0 {{vdd}}
rrstn rstn_src RSTN 1k

* MODES
* Launched on the falling edge before each mode change, as the sequencer does.
vsample sample_src 0 pwl(0 {{vdd}} {step(edges['first'], False)})
rsample sample_src SAMPLE 1k
vfirst first_src 0 pwl(0 0 {step(edges['first'], True)} {step(edges['conv'], False)})
rfirst first_src FIRST 1k
vconv conv_src 0 pwl(0 0 {step(edges['conv'], True)} {step(edges['idle'], False)})
rconv conv_src CONV 1k

* REFERENCES AND INPUT
vrefp_set refp_src 0 {{vcm+vref}}
rrefp refp_src VREFP 50
crefp VREFP 0 100n
vvcm_set vcm_src 0 {{vcm}}
rvcm vcm_src VCM 50
cvcm VCM 0 100n
vrefn_set refn_src 0 {{vcm-vref}}
rrefn refn_src VREFN 50
crefn VREFN 0 100n
vvin vin_src 0 {{vcm+{STAGE_INPUT}*vref}}
rvin vin_src VIN 1k

xdut VIN VREFP VCM VREFN CLK EN RSTN SAMPLE FIRST CONV HI LO VDDA 0 chacyra

* Without a code model in the deck ngspice keeps its default trtol of 7, where steps of up to
* 50 ns passed over some 5 ns strobes and left a latch at its old decision. The converter
* benches run at the trtol of 1 that d_cosim sets, and so does this one.
* With the trapezoidal rule one mismatch sample flipped a held retiming flop in a single 0.9 ns
* step over the DAC drivers' switching; at reltol 1e-4, or with Gear, it held. Gear costs about
* half as much time again.
.option trtol=1 method=gear

.control
set num_threads=1
save v(xdut.vo) v(HI) v(LO) v(VIN) v(VCM) v(VREFP) v(VREFN)
tran 50n {stop * 1e6:.4f}u
wrdata model_stage.txt v(xdut.vo) v(HI) v(LO) v(VIN) v(VCM) v(VREFP) v(VREFN)
.endc
.end
"""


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

    def balance(self, charge, ct, vdac, guess):
        c1, cp = self.p["c1"], self.p["cp"]
        following = guess
        for _ in range(2):
            following = ((c1 + ct + cp) * self.summing_node(following) - ct * vdac - charge) / c1
        return following

    def transfer(self, residue, held, ct, vdac, previous_level):
        c1, cp = self.p["c1"], self.p["cp"]
        x = self.summing_node(residue)
        charge = c1 * (x - residue) + cp * x - ct * held + self.p["c_bottom"] * (residue - previous_level)
        return self.balance(charge, ct, vdac, residue + ct / c1 * (held - vdac))

    def first_transfer(self, sampled, vdac):
        return self.balance(-self.p["c_sample"] * sampled, self.p["c2"], vdac, 2 * sampled - vdac)


def measure_offsets(corner, parameters):
    """Each phase's residue against the charge balance of the residue before it."""
    run_ngspice(corner, "model_stage", stage_deck(corner))
    names = ["vo", "hi", "lo", "vin", "vcm", "vrefp", "vrefn"]
    times, values = waveform.read_wrdata(os.path.join(corner.folder, "model_stage.txt"), names)
    at = lambda name, when: waveform.value_at(times, values[name], when)  # noqa: E731

    middle = STAGE_FIRST_EDGE + 6e-6
    vcm, vrefp, vrefn = at("vcm", middle), at("vrefp", middle), at("vrefn", middle)
    parameters.update(vcm=vcm, vref=(vrefp - vrefn) / 2)
    balance = ChargeBalance(parameters)
    levels = {1: parameters["vref"], 0: 0.0, -1: -parameters["vref"]}

    # Phase k (4 to STAGE_LAST_PHASE) ends at the edge STAGE_FIRST_EDGE + (k - 3) * 1.25 us. Phases are used
    # up to the first residue outside the range where the gain was measured, so a fault that
    # drives the residue out of range still leaves the first transfers.
    residues, digits = {}, {}
    for phase in range(4, STAGE_LAST_PHASE + 1):
        edge = STAGE_FIRST_EDGE + (phase - 3) * 1.25e-6 + 2.5e-9
        residues[phase] = at("vo", edge - 5e-9) - vcm
        if abs(residues[phase]) > parameters["vref"]:
            break
        high, low = at("hi", edge + 0.5e-6) > corner.vdd / 2, at("lo", edge + 0.5e-6) > corner.vdd / 2
        if high and not low:
            raise BenchError(f"the upper comparator decided high and the lower one low after P{phase}")
        # A latch that holds its old value against a clear overdrive means a strobe was lost,
        # and the phases after it would give no stage offset.
        for name, decided in (("vth_hi", high), ("vth_lo", low)):
            overdrive = residues[phase] + vcm - parameters[name]
            if abs(overdrive) > DECISION_MARGIN and decided != (overdrive > 0):
                raise BenchError(f"the comparator on {name[4:]} missed a decision at the end of P{phase}, "
                                 f"{overdrive * 1e3:.1f} mV from its threshold")
        digits[phase] = 1 if high else (0 if low else -1)

    # P4 also shows what the bottom plates moving around C2's floating one coupled into it. That
    # charge leaves when the plate goes to the DAC level, so P5 is predicted from VIN.
    sampled = at("vin", STAGE_FIRST_EDGE - 0.5e-6) - vcm
    offsets = {}
    if 5 in digits:
        offsets[5] = residues[5] - balance.first_transfer(sampled, levels[digits[4]])
    for phase in range(6, STAGE_LAST_PHASE + 1):
        if phase not in digits:
            break
        ct = parameters["c3"] if phase % 2 == 0 else parameters["c2"]
        previous = levels[digits[phase - 2]]
        predicted = balance.transfer(residues[phase - 1], residues[phase - 1], ct, levels[digits[phase - 1]], previous)
        offsets[phase] = residues[phase] - predicted
    odd = [offsets[phase] for phase in range(7, STAGE_LAST_PHASE + 1, 2) if phase in offsets]
    even = [offsets[phase] for phase in range(6, STAGE_LAST_PHASE + 1, 2) if phase in offsets]
    if 5 not in offsets or not odd or not even:
        last = max(residues)
        raise BenchError(f"the residue left the {parameters['vref'] * 1e3:.0f} mV range in P{last} "
                         f"({residues[last] * 1e3:.0f} mV), too early for the stage offsets")
    parameters["offset_first"] = offsets[5]
    parameters["offset_odd"] = sum(odd) / len(odd)
    parameters["offset_even"] = sum(even) / len(even)
    spread = max(max(abs(value - parameters["offset_odd"]) for value in odd),
                 max(abs(value - parameters["offset_even"]) for value in even))
    if spread > OFFSET_SPREAD:
        raise BenchError(f"the stage offsets of one parity differ by up to {spread * 1e3:.2f} mV from their mean")
    return spread, residues[4] - sampled, len(offsets)


def extract(corner):
    """Every model parameter from the block runs of this corner and sample."""
    parameters = measure_blocks(corner)
    thresholds, taps = search_thresholds(corner)
    parameters.update(thresholds)
    spread, first_error, transfers = measure_offsets(corner, parameters)
    path = os.path.join(corner.folder, "model_params.txt")
    with open(path, "w") as handle:
        for name, value in parameters.items():
            handle.write(f"{name} {value:.9g}\n")
    return parameters, path, {"tap_hi": taps[0], "tap_lo": taps[1], "offset_spread": spread,
                              "first_residue_error": first_error, "offset_transfers": transfers}


# MODEL IN ICARUS

def compile_model(corner):
    binary = os.path.join(corner.folder, "model_tb.vvp")
    sources = [os.path.join(ROOT, name) for name in ("bench/model_tb.sv", "model/chacyra_model.sv", "rtl/sequencer.sv")]
    result = subprocess.run(["iverilog", "-g2012", "-s", "model_tb", "-o", binary] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr.strip()}")
    return binary


def run_model(corner, binary, params_path, name, arguments, count):
    codes_path = os.path.join(corner.folder, f"model_{name}_codes.txt")
    if os.path.exists(codes_path):
        os.remove(codes_path)
    command = ["vvp", "-n", binary, f"+model_params={params_path}", f"+model_seed={corner.seed + 1}",
               f"+codes={codes_path}"] + arguments
    result = subprocess.run(command, capture_output=True, text=True)
    with open(os.path.join(corner.folder, f"model_{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
        raise BenchError(f"the model's {name} run failed, see model_{name}.log")
    with open(codes_path) as handle:
        codes = [int(line) for line in handle if line.strip()]
    if len(codes) != count:
        raise BenchError(f"the model's {name} run gave {len(codes)} codes for {count} conversions")
    return codes


def main():
    corner = Corner()
    parameters, params_path, extra = extract(corner)
    binary = compile_model(corner)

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

    print(f"c1_ff = {parameters['c1'] * 1e15:.3f}")
    print(f"c2_ff = {parameters['c2'] * 1e15:.3f}")
    print(f"c3_ff = {parameters['c3'] * 1e15:.3f}")
    print(f"cp_ff = {parameters['cp'] * 1e15:.3f}")
    print(f"c_bottom_ff = {parameters['c_bottom'] * 1e15:.3f}")
    for index in range(1, len(GAIN_LEVELS) + 1):
        print(f"gain_{index}_db = {parameters[f'gain_db_{index}']:.3f}")
    print(f"offset_first_mv = {parameters['offset_first'] * 1e3:.4f}")
    print(f"offset_odd_mv = {parameters['offset_odd'] * 1e3:.4f}")
    print(f"offset_even_mv = {parameters['offset_even'] * 1e3:.4f}")
    print(f"offset_spread_mv = {extra['offset_spread'] * 1e3:.4f}")
    print(f"offset_transfers = {extra['offset_transfers']}")
    print(f"first_residue_error_mv = {extra['first_residue_error'] * 1e3:.4f}")
    print(f"vth_hi_mv = {(parameters['vth_hi'] - parameters['vcm']) * 1e3:.3f}")
    print(f"vth_lo_mv = {(parameters['vth_lo'] - parameters['vcm']) * 1e3:.3f}")
    print(f"comparator_offset_hi_mv = {(parameters['vth_hi'] - extra['tap_hi']) * 1e3:.3f}")
    print(f"comparator_offset_lo_mv = {(parameters['vth_lo'] - extra['tap_lo']) * 1e3:.3f}")
    print("# ngspice has no periodic noise analysis, so the noise is an estimate from .noise")
    print(f"noise_uv = {parameters['noise_rms'] * 1e6:.2f}")
    print(f"inl_lsb = {linearity.worst(inl):.4f}")
    print(f"dnl_lsb = {linearity.worst(dnl):.4f}")
    print(f"sndr_db = {linearity.sndr_db(sine, SINE_CYCLES):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, linearity.LinearityError, waveform.WaveformError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
