"""Power-down: the analog macro's current from bench/powerdown.sp, and beside it the synthesized
sequencer's from bench/sequencer_leakage.sp, at one corner and sample."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import model  # noqa: E402
import powerdown_post  # noqa: E402
import writeout  # noqa: E402
from meas import waveform  # noqa: E402

CELLS = os.path.join("build", "sequencer", "sequencer_cells.spice")


def leakage_deck(corner):
    if not os.path.isfile(os.path.join(model.ROOT, CELLS)):
        raise model.BenchError(f"missing {CELLS}; run make cells")
    title, rest = writeout.read("bench/sequencer_leakage.sp").split("\n", 1)
    rest = rest.replace("$ROOT/", model.ROOT + "/").replace("$PDK_ROOT/", model.setting("PDK_ROOT") + "/")
    lines = [line for line in rest.splitlines() if not line.startswith("*")]
    if any("$" in line.replace("$&", "") for line in lines):
        raise model.BenchError("bench/sequencer_leakage.sp names a path that this bench does not write out")
    return f"{title}\n.include {corner.header}\n{rest}"


def main():
    corner = model.Corner()
    model.run_ngspice(corner, "powerdown", writeout.board_deck(corner, "bench/powerdown.sp"))
    powerdown_post.main(corner.folder)
    found = model.run_ngspice(corner, "sequencer_leakage", leakage_deck(corner))
    static, clocked = model.require(found, ["sequencer_static_na", "sequencer_leakage_na"], "sequencer_leakage")
    print(f"sequencer_leakage_na = {clocked:.4f}")
    print(f"sequencer_static_na = {static:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (model.BenchError, waveform.WaveformError, OSError, ValueError) as error:
        print(f"powerdown: {error}", file=sys.stderr)
        sys.exit(1)
