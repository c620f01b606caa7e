import os

import numpy as np
import pytest

from meas import netlist, rawfile, stress

CASE = os.path.join(os.path.dirname(__file__), "cases", "two_inverters.sp")


def test_flattening_maps_ports_and_inner_nets():
    found = {device[0]: device[1:] for device in netlist.devices([CASE])}
    assert found["xt.x1.xm1"] == ("p", "xt.b", "a", "vdd", "vdd", "inv")
    assert found["xt.x1.xm2"] == ("n", "xt.b", "a", "xt.x1.mid", "0", "inv")
    assert found["xt.x2.xm3"] == ("n", "xt.x2.mid", "vdd", "0", "0", "inv")
    assert len(found) == 6


def waves(**override):
    base = {net: np.zeros(3) for net in ["a", "y", "vdd", "xt.b", "xt.x1.mid", "xt.x2.mid"]}
    base["vdd"] = np.full(3, 1.2)
    base.update({key.replace("_", "."): np.asarray(value, dtype=float) for key, value in override.items()})
    return base


def test_scan_finds_the_worst_pair():
    devices = netlist.devices([CASE])
    results, _ = stress.scan(devices, waves(xt_x2_mid=[0.0, 1.5, 0.0]))
    value, path, pair, index = results[0]
    assert value == pytest.approx(1.5)
    assert index == 1
    assert path in ("xt.x2.xm2", "xt.x2.xm3")


def test_scan_worst_in_both_orders():
    devices = netlist.devices([CASE])
    first, _ = stress.scan(devices, waves(y=[1.4, 0.0, 0.0], xt_b=[0.0, 0.0, -0.5]))
    second, _ = stress.scan(devices[::-1], waves(y=[1.4, 0.0, 0.0], xt_b=[0.0, 0.0, -0.5]))
    assert first[0][0] == second[0][0] == pytest.approx(1.7)


def test_forward_bias_has_the_right_sign():
    devices = netlist.devices([CASE])
    _, forward = stress.scan(devices, waves(y=[0.0, 1.7, 1.2]))
    assert forward[0] == pytest.approx(0.5)
    assert forward[1] == "xt.x2.xm1"
    _, forward = stress.scan(devices, waves(xt_x1_mid=[0.0, -0.3, 0.0]))
    assert forward[0] == pytest.approx(0.3)
    assert forward[1] in ("xt.x1.xm2", "xt.x1.xm3")


def test_missing_net_fails():
    devices = netlist.devices([CASE])
    partial = waves()
    del partial["xt.x1.mid"]
    with pytest.raises(stress.StressError):
        stress.scan(devices, partial)


def test_undefined_subcircuit_fails(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("bad\nx1 a b missing_cell\n.end\n")
    with pytest.raises(netlist.NetlistError):
        netlist.devices([str(deck)])


def test_port_count_mismatch_fails(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("bad\n.subckt c a b\nxm a b a b sg13_lv_nmos w=1u l=1u\n.ends\nx1 a c\n.end\n")
    with pytest.raises(netlist.NetlistError):
        netlist.devices([str(deck)])


def write_raw(path, names, table, binary=True):
    header = ["Title: test", "Date: x", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    with open(path, "wb") as handle:
        if binary:
            handle.write(("\n".join(header) + "\nBinary:\n").encode())
            handle.write(table.astype("<f8").tobytes())
        else:
            handle.write(("\n".join(header) + "\nValues:\n").encode())
            for index, row in enumerate(table):
                handle.write(f" {index}\t{row[0]}\n".encode())
                for value in row[1:]:
                    handle.write(f"\t{value}\n".encode())


@pytest.mark.parametrize("binary", [True, False])
def test_raw_round_trip(tmp_path, binary):
    path = tmp_path / "t.raw"
    table = np.array([[0.0, 1.0, 2.0], [1e-9, 1.5, 2.5]])
    write_raw(path, ["time", "v(a)", "v(xt.b)"], table, binary)
    waves_read = stress.waves_from_raw(str(path))
    assert np.allclose(waves_read["xt.b"], [2.0, 2.5])


def test_truncated_raw_fails(tmp_path):
    path = tmp_path / "t.raw"
    table = np.array([[0.0, 1.0], [1e-9, 1.5]])
    write_raw(path, ["time", "v(a)"], table)
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(rawfile.RawError):
        rawfile.read(str(path))


def test_empty_raw_fails(tmp_path):
    path = tmp_path / "t.raw"
    path.write_bytes(b"")
    with pytest.raises(rawfile.RawError):
        rawfile.read(str(path))


def test_kit_passives_are_leaves(tmp_path):
    deck = tmp_path / "mixed.sp"
    deck.write_text("mixed\n.subckt c a b\nxr a b b rppd w=1u l=2u\nxc a b cap_cmim w=5u l=5u\n"
                    "xm a b a b sg13_lv_pmos w=1u l=1u\n.ends\nx1 p q c\n.end\n")
    assert netlist.devices([str(deck)]) == [("x1.xm", "p", "p", "q", "p", "q", "c")]


def test_own_leaves_out_kit_cells():
    devices = [("x1.xm1", "n", "a", "b", "0", "0", "switch_core"),
               ("x2.xm1", "p", "a", "b", "vdd", "vdd", "sg13g2_dfrbpq_1"),
               ("xm3", "n", "a", "b", "0", "0", "")]
    assert [device[0] for device in stress.own(devices)] == ["x1.xm1", "xm3"]


def test_over_supply_takes_the_plateau():
    supply = np.array([0.0, 0.6, 1.32, 1.32, 0.3])
    assert stress.over_supply([(1.40, "x", "ds", 2), (1.1, "y", "gs", 1)], supply) == pytest.approx(0.08)
    assert stress.over_supply([(1.20, "x", "ds", 2)], supply[::-1]) == pytest.approx(-0.12)


def test_over_supply_needs_input():
    with pytest.raises(stress.StressError):
        stress.over_supply([], np.full(3, 1.2))
    with pytest.raises(stress.StressError):
        stress.over_supply([(1.3, "x", "ds", 0)], np.array([1.2, np.nan]))
