import re
from pathlib import Path

import pytest

from otter_fuse import clock

ROOT = Path(__file__).resolve().parents[1]
VECTORS = ROOT / "benches" / "clock_50mhz.txt"


def test_the_committed_vectors_are_the_generators():
    assert VECTORS.read_text() == clock.vectors(), "run python3 -m otter_fuse.clock benches/clock_50mhz.txt"


def test_the_vectors_give_the_analog_clocks_crossings():
    # the pulse that the benches held before rose from 10 ns over 100 ps every 20 ns and stayed high 9.9 ns
    rises, falls = clock.read(VECTORS)
    assert len(rises) == len(falls) == clock.CYCLES
    assert rises[:3] == pytest.approx([10.05e-9, 30.05e-9, 50.05e-9], abs=1e-16)
    assert falls[:3] == pytest.approx([20.05e-9, 40.05e-9, 60.05e-9], abs=1e-16)
    assert rises[-1] == pytest.approx(10.05e-9 + 599 * 20e-9, abs=1e-16)


def test_the_vectors_outlast_every_co_simulated_run():
    # the longest is the array's full-length program, 11.1 us
    rises, _ = clock.read(VECTORS)
    assert rises[-1] > 11.1e-6


def test_the_clock_deck_links_the_vectors():
    text = (ROOT / "benches" / "clock.spice").read_text()
    assert 'd_source(input_file="clock.txt")' in text
    assert 'shell ln -sfn "$ROOT/benches/clock_50mhz.txt" clock.txt' in text


def test_main_writes_the_vectors(tmp_path):
    assert clock.main([str(tmp_path / "clock.txt")]) == 0
    assert (tmp_path / "clock.txt").read_text() == clock.vectors()
    assert clock.main([]) == 2


COSIM_VIEWS = ("benches/sequencer_cosim.spice", "benches/array_sequencer_cosim.spice",
               "benches/array_sequencer_reduced.spice")


def included(deck):
    """Every file a deck includes, and what those include in turn, from the project's root."""
    found, queue = [], [deck]
    while queue:
        text = (ROOT / queue.pop()).read_text()
        for name in re.findall(r"(?im)^\.include\s+(benches/\S+)\s*$", text):
            if name not in found:
                found.append(name)
                queue.append(name)
    return found


def cosim_decks():
    decks = sorted(path.relative_to(ROOT).as_posix() for path in (ROOT / "benches").glob("*.sp"))
    return [deck for deck in decks if any(view in included(deck) for view in COSIM_VIEWS)]


def test_some_decks_co_simulate():
    assert "benches/access.sp" in cosim_decks() and "benches/array_program.sp" in cosim_decks()


@pytest.mark.parametrize("deck", cosim_decks())
def test_every_co_simulated_deck_takes_the_digital_clock(deck):
    # the views take clk as a digital node, so an analog clock source in such a deck is a mistake;
    # the supply-order benches hold clk low through a pulldown instead of running the clock
    texts = [(ROOT / name).read_text() for name in [deck] + included(deck)]
    assert not any(re.search(r"(?im)^vclk\s", text) for text in texts), deck
    held = any(re.search(r"(?im)^\.model\s+clock_held\s+d_pulldown\b", text) for text in texts)
    assert held != ("benches/clock.spice" in included(deck)), deck


def test_the_clock_steps_onto_each_edge_before_icarus_takes_it():
    # an edge handed to Icarus on a step that ngspice then rejects stops it with a time reversal;
    # the dac_bridge makes each edge a stop, and the d_buffer hands it on 1 ps later
    text = (ROOT / "benches" / "clock.spice").read_text()
    assert re.search(r"(?m)^aclock_delay clock_source clk clock_delay$", text)
    assert re.search(r"(?m)^\.model clock_delay d_buffer\(rise_delay=1p fall_delay=1p\)$", text)
    ramp = re.search(r"(?m)^\.model clock_stop dac_bridge\(.*t_rise=(\S+)n t_fall=(\S+)n\)$", text)
    assert ramp and float(ramp.group(1)) * 1e-9 == pytest.approx(clock.PERIOD / 2)
    assert float(ramp.group(2)) * 1e-9 == pytest.approx(clock.PERIOD / 2)
    for view in COSIM_VIEWS:
        assert re.search(r"(?m)^aseq \[clk ", (ROOT / view).read_text()), view
