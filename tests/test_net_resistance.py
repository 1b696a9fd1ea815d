import numpy
import pytest

from athwart_sizer import net_resistance
from athwart_sizer.net_resistance import NetlistError

# VSS port, a 10 Ohm link to the first nfet's source and 20 more to its body, a resistor body behind 50 Ohm
CELL = """* test, extracted by Magic
.subckt test VDD VSS IN OUT
X0 OUT IN VSS__a1t0 VSS__a1t1 sky130_fd_pr__nfet_01v8 ad=0.1 w=1 l=0.15
X1 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X2 IN OUT VSS__a1t2 sky130_fd_pr__res_xhigh_po_2p85 l=4.32
Rw0 VSS VSS__a1t0 10
Rw1 VSS__a1t0 VSS__a1t1 20
Rw2 VSS VSS__a1t2 50
Rw3 IN IN__a2t0 2000000000
Rfloat0 VSS__a1t1 0 1e15
.ends test
"""


def write(tmp_path, text, name="cell.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def cell(tmp_path, text=CELL):
    return net_resistance.read(write(tmp_path, text))


def test_series_and_ground_tie(tmp_path):
    found = net_resistance.port_resistance(cell(tmp_path), "VSS")
    assert found == pytest.approx({"VSS__a1t0": 10.0, "VSS__a1t1": 30.0, "VSS__a1t2": 50.0})


def test_parallel_paths(tmp_path):
    text = CELL.replace("Rw2 VSS VSS__a1t2 50", "Rw2 VSS VSS__a1t2 50\nRw4 VSS__a1t1 VSS__a1t2 40")
    found = net_resistance.port_resistance(cell(tmp_path, text), "VSS")
    # the body of the nfet sees 30 Ohm in parallel with 90 Ohm through the resistor's body
    conductance = [[1 / 10 + 1 / 20, -1 / 20, 0], [-1 / 20, 1 / 20 + 1 / 40, -1 / 40], [0, -1 / 40, 1 / 40 + 1 / 50]]
    expected = numpy.diag(numpy.linalg.inv(conductance))
    assert [found[node] for node in ("VSS__a1t0", "VSS__a1t1", "VSS__a1t2")] == pytest.approx(list(expected))


def test_roles(tmp_path):
    roles = net_resistance.terminals(cell(tmp_path), "VSS")
    assert roles == {"VSS__a1t0": "current", "VSS__a1t1": "body", "VSS__a1t2": "body"}


def test_shared_node_takes_current_role(tmp_path):
    text = CELL.replace("X0 OUT IN VSS__a1t0 VSS__a1t1", "X0 VSS__a1t1 VSS__a1t0 VSS__a1t0 VSS__a1t1")
    roles = net_resistance.terminals(cell(tmp_path, text), "VSS")
    assert roles["VSS__a1t0"] == "current" and roles["VSS__a1t1"] == "current"


@pytest.mark.parametrize("first, second", [(30, 70), (70, 30)])
def test_greatest_in_both_orders(tmp_path, first, second):
    text = CELL.replace("Rw1 VSS__a1t0 VSS__a1t1 20", f"Rw1 VSS__a1t0 VSS__a1t1 {first - 10}")
    text = text.replace("Rw2 VSS VSS__a1t2 50", f"Rw2 VSS VSS__a1t2 {second}")
    summary = net_resistance.summarise(write(tmp_path, text))
    count, median, greatest = summary.resistance["VSS"]["all"]
    assert (count, median, greatest) == (3, pytest.approx(30), pytest.approx(70))
    assert summary.resistance["VSS"]["body"][2] == pytest.approx(max(first, second))
    assert summary.resistance["VSS"]["gate"] is None


def test_port_on_its_own_terminal(tmp_path):
    text = CELL.replace("X1 OUT IN VDD VDD", "X1 OUT IN VDD__a3t0 VDD").replace("Rw0 ", "Rw5 VDD VDD__a3t0 5\nRw0 ")
    found = net_resistance.port_resistance(cell(tmp_path, text), "VDD")
    assert found == pytest.approx({"VDD": 0.0, "VDD__a3t0": 5.0})


def test_counts_by_net_and_high_limit(tmp_path):
    text = CELL.replace("2000000000", "1000000000").replace("Rw2 VSS VSS__a1t2 50",
                                                            "Rw2 VSS VSS__a1t2 1.000001e9\nRw4 VSS OUT 3")
    found = net_resistance.counts(cell(tmp_path, text))
    # exactly 1 GOhm is not above it, the ground tie is left out, and a link across nets counts apart
    assert found == {"VSS": (3, 1, 4), "IN": (1, 0, 2), "OUT/VSS": (1, 0, 2)}


def test_no_path_to_port_fails(tmp_path):
    text = CELL.replace("Rw2 VSS VSS__a1t2 50", "Rw2 VSS__a9t0 VSS__a1t2 50")
    with pytest.raises(NetlistError, match="VSS__a1t2 has no resistive path to VSS"):
        net_resistance.port_resistance(cell(tmp_path, text), "VSS")


def test_missing_port_fails(tmp_path):
    with pytest.raises(NetlistError, match="no port VCC"):
        net_resistance.port_resistance(cell(tmp_path), "VCC")


def test_port_without_terminals_fails(tmp_path):
    text = CELL.replace("IN OUT\n", "IN OUT SPARE\n", 1).replace("Rw0 ", "Rw6 SPARE SPARE__a4t0 3\nRw0 ")
    with pytest.raises(NetlistError, match="no device terminal on SPARE"):
        net_resistance.port_resistance(cell(tmp_path, text), "SPARE")


@pytest.mark.parametrize("text, message", [
    (CELL.replace("Rw1 VSS__a1t0 VSS__a1t1 20", "Rw1 VSS__a1t0 VSS__a1t1 twenty"), "Rw1 has the value twenty"),
    (CELL.replace("Rw1 VSS__a1t0 VSS__a1t1 20", "Rw1 VSS__a1t0 VSS__a1t1 0"), "Rw1 has the value 0"),
    (CELL.replace("Rw1 VSS__a1t0 VSS__a1t1 20", "Rw1 VSS__a1t0 VSS__a1t1"), "Rw1 has no value"),
    (CELL.replace(".subckt test VDD VSS IN OUT\n", ""), "lies outside a subcircuit"),
    (CELL + ".subckt other A\nR0 A B 1\n.ends other\n", "more than one subcircuit"),
    ("\n".join(line for line in CELL.splitlines() if not line.startswith("R")), "no resistor"),
    (CELL.replace("sky130_fd_pr__res_xhigh_po_2p85", "sky130_fd_pr__cap_mim_m3_1"), "neither a transistor"),
    (CELL.replace("X0 OUT IN VSS__a1t0 VSS__a1t1", "X0 OUT IN VSS__a1t0"), "X0 has 3 nodes"),
    ("+ VSS\n" + CELL, "a continuation line opens"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    with pytest.raises(NetlistError, match=message):
        net_resistance.summarise(write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(NetlistError, match="absent.spice"):
        net_resistance.read(tmp_path / "absent.spice")


def test_continuation_lines(tmp_path):
    text = CELL.replace("X2 IN OUT VSS__a1t2 sky130_fd_pr__res_xhigh_po_2p85 l=4.32",
                        "X2 IN OUT\n+ VSS__a1t2 sky130_fd_pr__res_xhigh_po_2p85\n+ l=4.32")
    assert net_resistance.terminals(cell(tmp_path, text), "VSS")["VSS__a1t2"] == "body"


def test_command_prints_tables(tmp_path, capsys):
    assert net_resistance.main([str(write(tmp_path, CELL)), "--net", "VSS"]) == 0
    printed = capsys.readouterr().out
    assert "| test | 4 | 6 | 3 | 0 | 4 |" in printed
    assert "| test | VSS | 3 | 30.0 | 50.0 | 10.0 | 10.0 | 40.0 | 50.0 | - | - |" in printed


def test_command_fails_on_error(tmp_path, capsys):
    assert net_resistance.main([str(tmp_path / "absent.spice")]) == 1
    assert "absent.spice" in capsys.readouterr().err


def test_command_fails_on_port_no_netlist_has(tmp_path, capsys):
    assert net_resistance.main([str(write(tmp_path, CELL)), "--net", "VCC"]) == 1
    assert "no netlist has the port VCC" in capsys.readouterr().err
