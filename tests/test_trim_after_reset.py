"""TRIM in the cosimulated decks against the reset synchroniser."""

import re

import pytest

from benches import linearity, make_decks, reload, stimulus


def pwl_rise(deck, name):
    """Middle of the first rising edge of a pin's PWL source."""
    found = re.search(rf"^V{name} S{name} 0 PWL\((.*)\)$", deck, re.M)
    if not found:
        raise ValueError(f"the deck has no PWL source for {name}")
    values = found.group(1).split()
    points = list(zip(map(float, values[0::2]), values[1::2]))
    for (start, low), (end, high) in zip(points, points[1:]):
        if low == "{0*vddd}" and high == "{1*vddd}":
            return (start + end) / 2
    raise ValueError(f"{name} never rises")


def edges_before_trim(deck):
    """Rising CLK edges between RST_N rising and TRIM rising."""
    found = re.search(r"^VCLK SCLK 0 PULSE\(0 \{vddd\} (\S+) (\S+) \S+ \S+ (\S+)\)$", deck, re.M)
    if not found:
        raise ValueError("the deck has no CLK pulse source")
    delay, rise, period = map(float, found.groups())
    reset = pwl_rise(deck, "RST_N")
    trim = pwl_rise(deck, "TRIM")
    edges = [delay + rise / 2 + k * period for k in range(int((trim - delay) / period) + 1)]
    return sum(1 for edge in edges if reset < edge < trim)


def sources(trim_at):
    return stimulus.pin_sources(linearity.PERIOD, linearity.CLOCK_DELAY, linearity.RESET_END, [],
                                [(trim_at, 1)])


@pytest.mark.parametrize("cycles, edges", [(2, 2), (3, 3), (5, 5)])
def test_edges_counted_on_known_sources(cycles, edges):
    assert edges_before_trim(sources(linearity.RESET_END + cycles * linearity.PERIOD)) == edges


def test_a_deck_without_trim_or_clock_fails():
    deck = sources(linearity.RESET_END + 3 * linearity.PERIOD)
    with pytest.raises(ValueError):
        edges_before_trim(re.sub(r"^VTRIM .*$", "", deck, flags=re.M))
    with pytest.raises(ValueError):
        edges_before_trim(re.sub(r"^VCLK .*$", "", deck, flags=re.M))
    with pytest.raises(ValueError):
        edges_before_trim(stimulus.pin_sources(linearity.PERIOD, linearity.CLOCK_DELAY,
                                               linearity.RESET_END, []))


def cosim_decks(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    return {
        "reload": reload.trim_deck(tmp_path, 1e-9),
        "linearity": linearity.build_deck(tmp_path)[0],
        "startup": make_decks.startup_deck(),
    }


# The logic leaves reset on the third rising edge after RST_N rises, and the TRIM synchroniser
# resets to 1, so that edge must still sample TRIM low for a trim to start.
@pytest.mark.parametrize("name", ["reload", "linearity", "startup"])
def test_trim_rises_after_the_third_edge(tmp_path, monkeypatch, name):
    assert edges_before_trim(cosim_decks(tmp_path, monkeypatch)[name]) >= 3
