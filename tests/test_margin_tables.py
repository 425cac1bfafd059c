"""Margin tables: document regions and model variants"""

import numpy as np
import pytest

from dqslice import margin_tables, model

DOC = """Title
=====

.. generated table: parts

old
rows

.. end of generated table

Text.

.. generated table: bound
.. end of generated table
"""


def test_replace_tables_writes_each_region():
    text = margin_tables.replace_tables(DOC, {"parts": "P", "bound": "B"})
    print(text)
    assert "old" not in text and text.count(margin_tables.END) == 2
    assert ".. generated table: parts\n\nP\n\n.. end of generated table\n\nText." in text
    assert text.endswith(".. generated table: bound\n\nB\n\n.. end of generated table\n")


@pytest.mark.parametrize("doc, tables, message", [
    (DOC, {"parts": "P"}, "unknown"),
    (DOC, {"parts": "P", "bound": "B", "budget": "T"}, "no place for budget"),
    (DOC.replace(".. end of generated table\n\nText.", "Text."), {"parts": "P", "bound": "B"}, "no end"),
    (DOC + ".. generated table: parts\n.. end of generated table\n", {"parts": "P", "bound": "B"}, "repeated"),
])
def test_replace_tables_rejects_a_garbled_document(doc, tables, message):
    with pytest.raises(margin_tables.TableError, match=message):
        margin_tables.replace_tables(doc, tables)


def test_grid_known_answer():
    assert margin_tables.grid(["a", "bb"], [["ccc", "d"]]) == "===  ==\na    bb\n===  ==\nccc  d\n===  =="


def test_plan_receiver_and_bound_variants():
    ss = model.synthetic("ss")
    plan = margin_tables.plan_receiver(ss)
    assert plan.judged_parts() == (0.0,) and plan.drift_ps == 0.0
    assert plan.offset_diff_3sigma_mv == 8.5 and plan.duty_ps(100, 20) == pytest.approx(1.5)
    bound = margin_tables.bound_model(ss)
    assert bound.best_margins() == pytest.approx(ss.receiver_bound())
    assert ss.judged_parts() == (3.0, -3.0) and np.any(ss.odd_ps != 0)
    quiet = margin_tables.no_crosstalk(ss)
    assert quiet.pda_eye().height > ss.pda_eye().height
