"""Tests of tools/kit_ports.py"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "kit_ports"
SCRIPT = ROOT / "tools" / "kit_ports.py"
STUB_KIT = CASES / "kit_cells.spice"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

sys.path.insert(0, str(ROOT / "tools"))
import kit_ports  # noqa: E402


def run(netlist, cells, output, kit=STUB_KIT, ports=None):
    argv = [str(netlist), str(cells), str(kit), "-o", str(output)]
    if ports:
        argv += ["--ports", ports]
    return kit_ports.main(argv)


def positional(netlist_line, kit_line):
    # Build what a mapping by position would write, with the supplies put where the kit has them.
    fields = netlist_line.split()
    nets = iter(fields[1:-1])
    pins = kit_line.split()[2:]
    mapped = [kit_ports.SUPPLY_PINS[pin] if pin in kit_ports.SUPPLY_PINS else next(nets) for pin in pins]
    return " ".join([fields[0]] + mapped + [fields[-1]])


def expect_failure(capsys, message, netlist, cells, output, **options):
    assert run(netlist, cells, output, **options) == 1
    error = capsys.readouterr().err
    assert message in error, error
    assert not Path(output).exists()


# Known answers

def test_known_case(tmp_path):
    output = tmp_path / "ctrl.spice"
    assert run(CASES / "known.yosys.spice", CASES / "known.cells.v", output,
               ports="clk en below pump_clk ready") == 0
    assert output.read_text() == (CASES / "known.expected.spice").read_text()


def test_reordered_pins_give_the_same_netlist(tmp_path):
    output = tmp_path / "ctrl.spice"
    assert run(CASES / "reordered.yosys.spice", CASES / "reordered.cells.v", output) == 0
    assert output.read_text() == (CASES / "known.expected.spice").read_text()


def test_positional_mapping_would_be_wrong(tmp_path):
    output = tmp_path / "ctrl.spice"
    assert run(CASES / "known.yosys.spice", CASES / "known.cells.v", output) == 0
    written = {line.split()[0]: line for line in output.read_text().splitlines() if line.startswith("X")}

    # Check that the falling-edge flop gets its clock on CLK_N, not its data
    kit_line = next(line for line in STUB_KIT.read_text().splitlines() if "dfrtn_1" in line)
    yosys_line = next(line for line in (CASES / "known.yosys.spice").read_text().splitlines()
                      if line.startswith("X1 "))
    assert written["X1"] == "X1 clk below en vss vss vdd vdd sampled sky130_fd_sc_hd__dfrtn_1"
    assert positional(yosys_line, kit_line) != written["X1"]


def test_constant_and_jumper(tmp_path):
    output = tmp_path / "ctrl.spice"
    assert run(CASES / "known.yosys.spice", CASES / "known.cells.v", output) == 0
    text = output.read_text()
    assert "X6 clk vss en vss vss vdd vdd ready " in text
    assert "X4 released sampled " in text
    assert "held" not in text
    assert " 1 " not in text and " 2 " not in text


def test_stub_matches_the_kit():
    assert KIT.is_file(), f"{KIT} not found, so the stub cannot be checked against the kit"
    kit = kit_ports.read_kit_ports(str(KIT))
    stub = kit_ports.read_kit_ports(str(STUB_KIT))
    for cell, pins in stub.items():
        assert kit[cell] == pins, cell


def test_known_case_on_the_kit(tmp_path):
    output = tmp_path / "ctrl.spice"
    assert run(CASES / "known.yosys.spice", CASES / "known.cells.v", output, kit=KIT) == 0
    assert output.read_text() == (CASES / "known.expected.spice").read_text()


# Inputs that must fail

def edited(tmp_path, name, old, new):
    text = (CASES / name).read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def test_garbled_netlist(tmp_path, capsys):
    expect_failure(capsys, "garbled.yosys.spice:5: cannot parse: R1 below 2 1k",
                   CASES / "garbled.yosys.spice", CASES / "known.cells.v", tmp_path / "out.spice")


def test_missing_netlist(tmp_path, capsys):
    expect_failure(capsys, "no such file",
                   tmp_path / "absent.spice", CASES / "known.cells.v", tmp_path / "out.spice")


def test_missing_cells_file(tmp_path, capsys):
    expect_failure(capsys, "no such file",
                   CASES / "known.yosys.spice", tmp_path / "absent.v", tmp_path / "out.spice")


def test_missing_kit(tmp_path, capsys):
    expect_failure(capsys, "no such file",
                   CASES / "known.yosys.spice", CASES / "known.cells.v", tmp_path / "out.spice",
                   kit=tmp_path / "absent.spice")


def test_unknown_cell(tmp_path, capsys):
    netlist = edited(tmp_path, "known.yosys.spice", "sky130_fd_sc_hd__and2_0", "sky130_fd_sc_hd__and2_9")
    expect_failure(capsys, "X4 is a sky130_fd_sc_hd__and2_9, which has no Yosys port order",
                   netlist, CASES / "known.cells.v", tmp_path / "out.spice")


def test_cell_not_in_kit(tmp_path, capsys):
    kit = edited(tmp_path, "kit_cells.spice", ".subckt sky130_fd_sc_hd__and2_0", ".subckt sky130_fd_sc_hd__and2_1")
    expect_failure(capsys, "X4 is a sky130_fd_sc_hd__and2_0, which is not a kit cell",
                   CASES / "known.yosys.spice", CASES / "known.cells.v", tmp_path / "out.spice", kit=kit)


def test_missing_pin(tmp_path, capsys):
    cells = edited(tmp_path, "known.cells.v", "dfrtp_1(CLK, D, Q, RESET_B)", "dfrtp_1(CLK, D, Q)")
    netlist = edited(tmp_path, "known.yosys.spice", "X2 clk 1 meta en", "X2 clk 1 meta")
    expect_failure(capsys, "X2 has no net for pin RESET_B",
                   netlist, cells, tmp_path / "out.spice")


def test_pin_count(tmp_path, capsys):
    netlist = edited(tmp_path, "known.yosys.spice", "X2 clk 1 meta en", "X2 clk 1 meta")
    expect_failure(capsys, "X2 has 3 pins, Yosys's sky130_fd_sc_hd__dfrtp_1 has 4",
                   netlist, CASES / "known.cells.v", tmp_path / "out.spice")


def test_unconnected_input(tmp_path, capsys):
    netlist = edited(tmp_path, "known.yosys.spice", "X2 clk 1 meta en", "X2 clk _NC1 meta en")
    expect_failure(capsys, "input D of X2 is not connected",
                   netlist, CASES / "known.cells.v", tmp_path / "out.spice")


def test_port_order(tmp_path, capsys):
    expect_failure(capsys, "expected clk below en pump_clk ready",
                   CASES / "known.yosys.spice", CASES / "known.cells.v", tmp_path / "out.spice",
                   ports="clk below en pump_clk ready")


def test_no_subckt_line(tmp_path, capsys):
    netlist = edited(tmp_path, "known.yosys.spice", ".SUBCKT ctrl clk en below pump_clk ready\n", "")
    expect_failure(capsys, "no .subckt line before X0 (was write_spice run with -top?)",
                   netlist, CASES / "known.cells.v", tmp_path / "out.spice")


def test_ports_joined_by_jumper(tmp_path, capsys):
    netlist = edited(tmp_path, "known.yosys.spice", "V0 released held DC 0", "V0 ready pump_clk DC 0")
    expect_failure(capsys, "nets pump_clk, ready are joined by jumpers",
                   netlist, CASES / "known.cells.v", tmp_path / "out.spice")


def test_stale_output_is_removed(tmp_path, capsys):
    output = tmp_path / "out.spice"
    output.write_text("old\n")
    expect_failure(capsys, "cannot parse",
                   CASES / "garbled.yosys.spice", CASES / "known.cells.v", output)


# Bus bits

def rewritten(tmp_path, name, *replacements):
    text = (CASES / name).read_text()
    for old, new in replacements:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / name
    path.write_text(text)
    return path


def test_bus_bits_renamed(tmp_path):
    netlist = rewritten(tmp_path, "known.yosys.spice", ("ready", "ready.0"), ("meta", "state.1"))
    output = tmp_path / "ctrl.spice"
    assert run(netlist, CASES / "known.cells.v", output) == 0
    expected = (CASES / "known.expected.spice").read_text().replace("ready", "ready0").replace("meta", "state1")
    assert output.read_text() == expected


def test_bus_ports_match_the_port_list(tmp_path):
    netlist = rewritten(tmp_path, "known.yosys.spice", ("pump_clk", "out.0"), ("ready", "out.1"))
    output = tmp_path / "ctrl.spice"
    assert run(netlist, CASES / "known.cells.v", output, ports="clk en below out0 out1") == 0
    assert ".subckt ctrl clk en below out0 out1 vdd vss\n" in output.read_text()


def test_bus_ports_against_dotted_port_list(tmp_path, capsys):
    netlist = rewritten(tmp_path, "known.yosys.spice", ("pump_clk", "out.0"), ("ready", "out.1"))
    expect_failure(capsys, "ctrl ports are clk en below out0 out1, expected clk en below out.0 out.1",
                   netlist, CASES / "known.cells.v", tmp_path / "out.spice", ports="clk en below out.0 out.1")


def test_bracketed_bus_bits_renamed(tmp_path):
    netlist = rewritten(tmp_path, "known.yosys.spice", ("pump_clk", "out[0]"), ("ready", "out[1]"))
    output = tmp_path / "ctrl.spice"
    assert run(netlist, CASES / "known.cells.v", output, ports="clk en below out0 out1") == 0
    assert ".subckt ctrl clk en below out0 out1 vdd vss\n" in output.read_text()


def test_bus_bit_clash(tmp_path, capsys):
    netlist = rewritten(tmp_path, "known.yosys.spice", ("ready", "ready.0"), ("meta", "ready0"))
    expect_failure(capsys, "net ready.0 cannot be renamed ready0, which is taken",
                   netlist, CASES / "known.cells.v", tmp_path / "out.spice")


def test_bus_bits_renamed_alike(tmp_path, capsys):
    # Check that two bus bits whose renamed names meet, state.10 and state1.0, are refused
    netlist = rewritten(tmp_path, "known.yosys.spice", ("meta", "state.10"), ("sampled", "state1.0"))
    expect_failure(capsys, "state10",
                   netlist, CASES / "known.cells.v", tmp_path / "out.spice")


def test_bus_bit_meets_a_renamed_number(tmp_path, capsys):
    # Check that net.2 is refused beside net 2, which is renamed net2 too
    netlist = rewritten(tmp_path, "known.yosys.spice", ("meta", "net.2"))
    expect_failure(capsys, "net2",
                   netlist, CASES / "known.cells.v", tmp_path / "out.spice")


def test_command_exit_code(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "garbled.yosys.spice"),
                             str(CASES / "known.cells.v"), str(STUB_KIT), "-o", str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "kit_ports: error:" in result.stderr


if __name__ == "__main__":
    sys.exit(pytest.main([__file__, "-v"]))
