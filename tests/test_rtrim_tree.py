import pytest

from tiscode import rtrim_tree


def test_tree_deck_swaps_the_selects_for_the_trim_pins():
    selects = rtrim_tree.SELECTS
    text = (".include cells.spice\n"
            f"xdecode trim0 trim1 trim2 trim3 {selects} vdda 0 trimdec\n"
            f"xalt_p inap outap vcm conn conn_b tovcm tovcm_b {selects} vdda 0 rtrim\n")
    deck = rtrim_tree.tree_deck(text, "/tmp/tree.spice")
    assert "trimdec" not in deck and "sel0" not in deck
    assert "tovcm_b trim0 trim1 trim2 trim3 vdda 0 rtrim" in deck
    assert '.include "/tmp/tree.spice"' in deck


def test_tree_deck_refuses_another_deck():
    with pytest.raises(ValueError):
        rtrim_tree.tree_deck("* some other deck\n.include cells.spice\n", "/tmp/tree.spice")
