"""Drift figures of the blocks bench"""

from types import SimpleNamespace

import pytest

from dqslice import blocks, logicbench, model


def step(temp_c, delay, trim=0, cycles=900, lost=False, band=False):
    return logicbench.CrossingStep(temp_c, 0.7, delay, trim, 1, [60] * 8, cycles, band, lost, {})


def crossing(delay, steps, failures=()):
    trained = logicbench.Bringup(48, 57, [60] * 8, delay, 20000, {}, 40.0, 1, 0)
    return logicbench.Crossing(trained, steps, list(failures))


class Margins:
    """A model whose moved copies give margins from a table keyed by (temperature, delay)."""

    def __init__(self, table):
        self.table = table
        self.moves = []

    def moved(self, temp_c, vdd=None, zq_rerun=False):
        self.moves.append((temp_c, zq_rerun))
        table = self.table
        return SimpleNamespace(margins=lambda vref, delay, trim, part_sigma=0.0: (*table[temp_c, delay], None))


@pytest.mark.parametrize("corner, ends", [("tt", [-10.0, 105.0]), ("ss", [-10.0]), ("ff", [105.0])])
def test_crossing_ends_are_the_other_temperatures(corner, ends):
    assert blocks.crossing_ends(model.synthetic(corner)) == ends


def test_untracked_margins_keep_the_worse_end_in_either_order(monkeypatch):
    link = model.synthetic("tt")
    points = {part: tuple(link.best_point(part)[:3]) for part in link.judged_parts()}
    figures = blocks.untracked_margins(link, points)
    hot = link.drift_margins(points, 105.0, zq_rerun=False)
    cold = link.drift_margins(points, -10.0, zq_rerun=False)
    assert figures["untracked_margin_ui_t105"] == pytest.approx(hot[1])
    assert figures["untracked_margin_mv_tm10"] == pytest.approx(cold[0])
    assert figures["untracked_margin_ui"] == pytest.approx(min(hot[1], cold[1]))
    assert figures["untracked_margin_mv"] == pytest.approx(min(hot[0], cold[0]))
    assert hot[1] != cold[1]
    monkeypatch.setattr(blocks, "crossing_ends", lambda link: [105.0, -10.0])
    assert blocks.untracked_margins(link, points) == figures


def test_tracked_figures_judge_each_step_before_and_after_its_update():
    table = {(30.0, 100): (25.0, 0.20), (30.0, 98): (30.0, 0.21),
             (31.0, 98): (22.0, 0.18), (31.0, 97): (28.0, 0.19)}
    link = Margins(table)
    crossed = {3.0: crossing(100, [step(30.0, 98, cycles=800), step(31.0, 97, cycles=1200, band=True)])}
    figures = blocks.tracked_figures(link, crossed, log=lambda text: None)
    # the worst is the drift before the second update, codes of the first at 31 C
    assert (figures["tracked_margin_mv"], figures["tracked_margin_ui"]) == (22.0, 0.18)
    assert figures["update_us_worst"] == pytest.approx(2.4)
    assert (figures["update_count"], figures["update_band_steps"], figures["update_track_lost"]) == (2, 1, 0)
    assert all(zq_rerun for _, zq_rerun in link.moves)


def test_tracked_figures_take_the_worse_part_in_either_order():
    table = {(30.0, 100): (25.0, 0.20), (30.0, 101): (26.0, 0.22),
             (30.0, 110): (21.0, 0.25), (30.0, 111): (24.0, 0.17)}
    low = crossing(100, [step(30.0, 101)])
    high = crossing(110, [step(30.0, 111, lost=True)], failures=["track lost at [30.0] C"])
    for order in ((3.0, -3.0), (-3.0, 3.0)):
        parts = dict(zip(order, (low, high)))
        figures = blocks.tracked_figures(Margins(table), parts, log=lambda text: None)
        assert (figures["tracked_margin_mv"], figures["tracked_margin_ui"]) == (21.0, 0.17)
        assert (figures["update_track_lost"], figures["crossing_check_failures"]) == (1, 1)


def test_tracked_figures_without_updates_fail():
    with pytest.raises(RuntimeError, match="no update"):
        blocks.tracked_figures(Margins({}), {3.0: crossing(100, [])}, log=lambda text: None)


def edge(delay, odd):
    return SimpleNamespace(delay_ps=delay, odd_ps=odd)


def test_move_error_keeps_the_largest_error_with_its_sign():
    link = model.synthetic("tt")
    hot_100 = link.drift_at(100, 105.0)
    hot_150 = link.drift_at(150, 105.0)
    own = {100: edge(400.0, -10.0), 150: edge(460.0, -11.0)}
    # transistors move 2 ps less than the model at 100, and their odd timing 0.5 ps more at 150
    moved = {100: edge(400.0 + hot_100[0] - 2.0, -10.0 + hot_100[1]),
             150: edge(460.0 + hot_150[0], -11.0 + hot_150[1] + 0.5)}
    figures = blocks.move_error(link, [100, 150], 105.0, own, moved)
    assert figures["landing_model_error_ps"] == pytest.approx(2.0)
    assert figures["landing_move_ps_c100"] == pytest.approx(hot_100[0] - 2.0)
    swapped = {100: edge(400.0 + hot_100[0] + 3.0, -10.0 + hot_100[1]), 150: moved[150]}
    assert blocks.move_error(link, [150, 100], 105.0, own, swapped)["landing_model_error_ps"] == \
        pytest.approx(-3.0)


def test_move_error_needs_a_code_and_its_edges():
    link = model.synthetic("tt")
    with pytest.raises(RuntimeError):
        blocks.move_error(link, [], 105.0, {}, {})
    with pytest.raises(KeyError):
        blocks.move_error(link, [100], 105.0, {}, {100: edge(1.0, 0.0)})
