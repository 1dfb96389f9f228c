import math
import os
import random
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["rtl/sequencer_tb.sv", "rtl/sequencer.sv", "model/chacyra_model.sv"]
FIGURES = ("unknown_outputs", "failures", "checks")

# IDEAL MODEL
VCM = 0.9
VREF = 0.5
CODES = 1024

# STIMULUS
SEED = 11
EDGE_MARGIN_LSB = 0.05
RANDOM_INPUTS = 200
BEYOND_LSB = [0.5, 3.0, 20.0]


class BenchError(Exception):
    pass


def lsb(vref=VREF):
    return 2 * vref / CODES


def code_position(vin, vcm=VCM, vref=VREF):
    """Input in LSB above the lower edge of code 0, which lies 1/4 LSB below VREFN.

    With ideal thresholds at VCM plus and minus VREF/4, the ten signed digits give D as
    VIN - VCM in half LSB, rounded to the nearest integer. CODE = floor((D + 1024) / 2)
    then puts the lower edge of code c at VREFN + (c - 1/4) LSB.
    """
    return (vin - (vcm - vref)) / lsb(vref) + 0.25


def ideal_code(vin, vcm=VCM, vref=VREF):
    return min(max(math.floor(code_position(vin, vcm, vref)), 0), CODES - 1)


def edge_distance_lsb(vin, vcm=VCM, vref=VREF):
    """Distance to the nearest code edge, or None where clipping leaves no edge nearby."""
    position = code_position(vin, vcm, vref)
    if position < 0.5 or position > CODES - 0.5:
        return None
    return abs(position - round(position))


def stimulus(seed=SEED, vcm=VCM, vref=VREF):
    """(VIN, ideal code) in a fixed shuffled order: both edges of every code, the ends,
    inputs beyond both ends, and random inputs across the range."""
    step = lsb(vref)
    bottom = vcm - vref
    top = vcm + vref
    inputs = []
    for code in range(CODES):
        inputs.append(bottom + (code - 0.25 + EDGE_MARGIN_LSB) * step)
        inputs.append(bottom + (code + 0.75 - EDGE_MARGIN_LSB) * step)
    inputs += [bottom, top]
    for beyond in BEYOND_LSB:
        inputs += [bottom - beyond * step, top + beyond * step]
    generator = random.Random(seed)
    while len(inputs) < 2 * CODES + 2 + 2 * len(BEYOND_LSB) + RANDOM_INPUTS:
        vin = bottom + generator.uniform(-10, CODES + 10) * step
        distance = edge_distance_lsb(vin, vcm, vref)
        if distance is None or distance >= EDGE_MARGIN_LSB:
            inputs.append(vin)
    generator.shuffle(inputs)
    return [(vin, ideal_code(vin, vcm, vref)) for vin in inputs]


def write_stimulus(path, entries):
    with open(path, "w") as file:
        for vin, code in entries:
            file.write(f"{vin:.12f} {code}\n")


# OUTPUT
def parse_figures(text):
    """The bench's figures, each of which must be printed exactly once as a whole number."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(.*?)\s*$", line)
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"unreadable value of {name}: {value!r}")
        found[name] = int(value)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError(f"missing from the simulation output: {', '.join(missing)}")
    return found


def run(folder):
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    stimulus_path = os.path.join(folder, "stimulus.txt")
    program = os.path.join(folder, "sequencer_tb.vvp")
    write_stimulus(stimulus_path, stimulus())

    sources = [os.path.join(ROOT, source) for source in SOURCES]
    for source in sources:
        if not os.path.isfile(source):
            raise BenchError(f"missing source {source}")
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "sequencer_tb", "-o", program] + sources,
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    simulated = subprocess.run(["vvp", "-n", program, f"+stimulus={stimulus_path}"],
                               capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, "sequencer_tb.log"), "w") as log:
        log.write(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise BenchError(f"vvp exited with {simulated.returncode}:\n{simulated.stdout}{simulated.stderr}")
    figures = parse_figures(simulated.stdout)

    for line in simulated.stdout.splitlines():
        if not re.match(r"\s*\w+\s*=", line):
            print(line)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")


def main():
    folder = os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "sequencer_tb"))
    try:
        run(folder)
    except (BenchError, OSError) as error:
        print(f"sequencer_tb: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
