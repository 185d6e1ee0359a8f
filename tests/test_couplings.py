import pytest

from tiscode import couplings

EXTRACTION = """* core, extracted
.subckt core xa xb ya yb vdda vssa
X0 xa g suma vssa sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.15
Cw0 xa suma 3.0e-15
Cw1 xa sumb 1.0e-15
Cw2 xb suma 2.0e-15
Cw3 sumb xb 6.0e-15
Cw4 xa vssa 10e-15
Cw5 suma vssa 4e-15
Cw6 xa suma 0.5e-15
Cw7 ya outp 1e-15
Cw8 yb outn 3e-15
Cw9 ya outn 2e-15
Cw10 yb outp 2e-15
Cw11 suma sumb 5e-15
.ends core
"""


def capacitors(text=EXTRACTION):
    return couplings.read_capacitors(text)


def test_total_adds_every_line_on_the_net_and_parallel_lines():
    values = capacitors()
    assert couplings.total(values, "xa") == pytest.approx(14.5e-15)
    assert couplings.total(values, "suma") == pytest.approx(14.5e-15)
    assert couplings.coupling(values, "suma", "xa") == pytest.approx(3.5e-15)


def test_plate_difference_is_suma_less_sumb_with_its_sign():
    rows = couplings.plate_differences(capacitors())
    assert rows[0] == ("xa", pytest.approx(3.5e-15), pytest.approx(1e-15), pytest.approx(2.5e-15))
    assert rows[1] == ("xb", pytest.approx(2e-15), pytest.approx(6e-15), pytest.approx(-4e-15))


@pytest.mark.parametrize("rows", [[("xa", 2.5), ("xb", -4.0)], [("xb", -4.0), ("xa", 2.5)]])
def test_worst_is_the_largest_magnitude_in_either_order(rows):
    assert couplings.worst(rows) == ("xb", -4.0)


@pytest.mark.parametrize("first, second", [(1.0, 3.0), (3.0, 1.0)])
def test_spread_is_the_difference_over_the_mean_in_either_order(first, second):
    assert couplings.spread(first, second) == pytest.approx(100.0)


def test_report_prints_totals_differences_and_the_worst_twins():
    text = couplings.report(capacitors())
    assert "xa        14.50" in text
    assert "xb         2.00     6.00      -4.00" in text
    assert "worst difference 4.00 fF (xb)" in text
    # ya-outp 1 fF against yb-outn 3 fF: spread 100 %
    assert "worst spread 100.0 % (ya-outp, yb-outn)" in text


def test_missing_net_fails():
    with pytest.raises(couplings.CouplingError, match="no capacitance on"):
        couplings.report(couplings.read_capacitors("C0 xa suma 1e-15\n"))


@pytest.mark.parametrize("line", ["C0 xa suma\n", "C0 xa suma 1f5\n", "C0 xa xa 1e-15\n", "C0 xa suma -1e-15\n"])
def test_garbled_capacitor_line_fails(line):
    with pytest.raises(couplings.CouplingError):
        couplings.read_capacitors(EXTRACTION + line)


def test_missing_file_fails(tmp_path, capsys):
    assert couplings.main([str(tmp_path / "core.spice")]) == 1
    assert "can't read" in capsys.readouterr().err


SCHEMATIC = """.subckt core xa xb suma sumb vssa
xswap xa xb suma sumb vssa swap
xcf xa suma sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=4 $ a comment
.ends core
"""

SWAP = """.subckt swap a b p n vssa
C0 a p 1e-15
C1 a inner 2e-15
C2 b n 0.5e-15
.ends swap
"""


def test_loop_wiring_takes_the_blocks_out_and_keeps_couplings_of_2_fF(tmp_path):
    (tmp_path / "swap.spice").write_text(SWAP)
    inside = couplings.inside_blocks(SCHEMATIC, tmp_path)
    assert couplings.coupling(inside, "xa", "xswap_inner") == pytest.approx(2e-15)
    lines = {line[0]: line for line in couplings.loop_wiring(capacitors(), inside)}
    # xa-suma 3.5 fF less 1 fF inside the swap is kept; xb-sumb 6 less 0.5 too; xa-sumb 1 fF is not
    assert lines["cc_xa_suma"][3] == pytest.approx(2.5e-15)
    assert lines["cc_xb_sumb"][3] == pytest.approx(5.5e-15)
    assert "cc_xa_sumb" not in lines
    # xa: 14.5 fF in all, 3 fF inside the swap (1 to p, 2 to its own net), 2.5 fF kept as a coupling
    assert lines["cw_xa"][1:] == ("xa", "0", pytest.approx(9e-15))
    text = couplings.format_wiring([lines["cw_xa"], lines["cc_xa_suma"]])
    assert text == "cw_xa xa 0 9.0f\ncc_xa_suma xa suma 2.5f\n"


def test_loop_wiring_fails_without_a_block_extraction(tmp_path):
    with pytest.raises(couplings.CouplingError, match="can't read"):
        couplings.inside_blocks(SCHEMATIC, tmp_path)


def test_block_with_other_ports_fails(tmp_path):
    (tmp_path / "swap.spice").write_text(SWAP.replace("a b p n vssa", "a b p n"))
    with pytest.raises(couplings.CouplingError, match="ports"):
        couplings.inside_blocks(SCHEMATIC, tmp_path)
