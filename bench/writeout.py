"""A converter deck of bench/ written out for a command bench: the corner's header and netlist
first, bench/board.inc and the d_cosim sequencer in place of their includes."""

import os

import model


def read(path):
    with open(os.path.join(model.ROOT, path)) as handle:
        return handle.read()


def board_deck(corner, path):
    deck = read(path)
    board = read("bench/board.inc")
    # ngspice lower-cases a path in sim_args, so the compiled sequencer is linked into the
    # run folder under a lower-case name and named relative to it.
    vvp = os.path.join(model.ROOT, "build", "rtl", "sequencer_cosim.vvp")
    if not os.path.isfile(vvp):
        raise model.BenchError(f"missing {vvp}; run make rtl")
    link = os.path.join(corner.folder, "sequencer_cosim.vvp")
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(vvp, link)
    cosim = read("bench/sequencer_cosim.inc").replace("$ROOT/build/rtl/sequencer_cosim.vvp", "./sequencer_cosim.vvp")
    if "$ROOT" in cosim:
        raise model.BenchError("bench/sequencer_cosim.inc names another file under $ROOT")
    board = board.replace(".include spice/chacyra.spice\n", model.top_level())
    board = board.replace(".include bench/sequencer_cosim.inc\n", cosim)
    if ".include" in board:
        raise model.BenchError("bench/board.inc includes a file that this bench does not write out")
    title, rest = deck.split("\n", 1)
    if ".include bench/board.inc\n" not in rest:
        raise model.BenchError(f"{path} no longer includes bench/board.inc")
    rest = rest.replace(".include bench/board.inc\n", board)
    if ".include" in rest:
        raise model.BenchError(f"{path} includes a file that this bench does not write out")
    return f"{title}\n.include {corner.header}\n.include {corner.netlist}\n{rest}"
