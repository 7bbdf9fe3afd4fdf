import numpy as np
import pytest

from menkap import switch
from menkap.codes import RunError, read_wrdata

VDD = 1.8
TIME = np.array([0.0, 1e-9, 2e-9])

NETLIST = """* two levels
.subckt boot in out gate vdd vss
XM3 out gate in vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' m=1
XC1 top in sky130_fd_pr__cap_mim_m3_1 W=6 L=6 MF=1 m=1
XM4 top gate vdd vdd sky130_fd_pr__pfet_01v8 l = 0.15 w = 1
C1 top vss 5f
.ends boot
.subckt sample_switch vinp bp_p[0] bp_p[1] sample VDD VSS
xboot_p vinp mid gate_p VDD VSS boot
XM1 bp_p[0] gate_p mid VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4
+ m=2
XM5 bp_p[1] gate_p mid VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4
XM2 gate_p sample 0 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends
"""
DECK = """switch
xdut vinp bpp0
+ bpp1 smp vdd_sw 0 sample_switch
.end
"""


def device(model="sky130_fd_pr__nfet_01v8", width=1.0, length=0.5, path="xdut.xm1"):
    return switch.Device(path, model, "v(d)", "v(g)", "v(s)", "0", width, length)


def data(drain=0.0, gate=0.0, source=0.0, current=0.0, name="sky130_fd_pr__nfet_01v8", path="xdut.xm1"):
    shape = np.ones_like(TIME)
    return {"time": TIME, "v(d)": drain * shape, "v(g)": gate * shape, "v(s)": source * shape,
            f"@m.{path}.m{name}[id]": current * shape}


# STRESS
def test_gate_over_rating_gives_exact_negative_margin():
    run = data(drain=2.0)
    run["v(g)"] = np.array([0.0, 2.05, 0.0])
    terms = switch.device_stress(device(), run, VDD)
    assert terms["gs"] == pytest.approx((-0.25, 2.05, 1e-9))
    assert terms["gd"][0] == pytest.approx(-0.2)


def test_drain_source_counts_only_while_conducting():
    run = data(gate=0.9)
    run["v(d)"] = np.array([0.0, 2.1, 1.0])
    # W/L = 2, so the threshold is 200 nA
    run["@m.xdut.xm1.msky130_fd_pr__nfet_01v8[id]"] = np.array([0.0, 150e-9, -250e-9])
    assert switch.device_stress(device(), run, VDD)["ds"] == pytest.approx((0.8, 1.0, 2e-9))
    run["@m.xdut.xm1.msky130_fd_pr__nfet_01v8[id]"] = np.array([0.0, -250e-9, 0.0])
    assert switch.device_stress(device(), run, VDD)["ds"] == pytest.approx((-0.3, 2.1, 1e-9))


def test_thick_device_is_judged_at_five_volts():
    thick = "sky130_fd_pr__pfet_g5v0d10v5"
    run = data(gate=3.3, name=thick)
    terms = switch.device_stress(device(thick), run, VDD)
    assert terms["gs"][0] == pytest.approx(1.7)
    assert device(thick).thick and device(thick).kind == "p"


def test_worst_device_is_found_in_either_order():
    low, high = device(path="xdut.xm1"), device(path="xdut.xboot_p.xm3")
    run = data(gate=1.0) | data(gate=1.0, path="xdut.xboot_p.xm3")
    run["v(g2)"] = 1.9 * np.ones_like(TIME)
    high.gate = "v(g2)"
    for devices in ([low, high], [high, low]):
        (worst, term, (margin, voltage, _)), each = switch.stress(devices, run, VDD)
        assert worst.path == "xdut.xboot_p.xm3" and term in ("gs", "gd")
        assert margin == pytest.approx(-0.1) and voltage == pytest.approx(1.9)
        assert len(each) == 2


def test_missing_column_fails():
    run = data()
    del run["@m.xdut.xm1.msky130_fd_pr__nfet_01v8[id]"]
    with pytest.raises(RunError, match="wrote no"):
        switch.device_stress(device(), run, VDD)


# JUNCTIONS AND LOWEST NETS
def test_forward_junction_and_lowest_net_in_either_order():
    nfet = device(path="xdut.xm1")
    pfet = switch.Device("xdut.xm2", "sky130_fd_pr__pfet_01v8", "v(d2)", "v(g)", "v(s)", "v(w)", 1.0, 0.5)
    run = data() | {"v(d2)": np.array([1.8, 1.95, 1.8]), "v(w)": 1.8 * np.ones_like(TIME)}
    run["v(d)"] = np.array([0.0, 0.0, -0.1])
    for devices in ([nfet, pfet], [pfet, nfet]):
        forward, worst, junction, instant = switch.junctions(devices, run)
        assert worst is pfet and junction == "bd"
        assert forward == pytest.approx(0.15) and instant == pytest.approx(1e-9)
    for nets in (["v(d)", "v(d2)"], ["v(d2)", "v(d)"]):
        value, net, instant = switch.lowest(run, nets)
        assert net == "v(d)" and value == pytest.approx(-0.1) and instant == pytest.approx(2e-9)


# KICK
def test_kick_of_a_known_pulse():
    time = np.arange(0, 400e-9, 1e-9)
    sample = np.where(time < 100e-9, VDD, 0.0)
    # 1 mA ramped over 2 ns, held 10 ns: 12 pC drawn into vinp, the same returned from vinn
    pulse = np.interp(time, [105e-9, 107e-9, 117e-9, 119e-9], [0, 1e-3, 1e-3, 0])
    run = {"time": time, "v(smp)": sample, "v(srcp)": 0.5 + 1e3 * pulse, "v(vinp)": 0.5 + 0 * time,
           "v(srcn)": 0.5 - 1e3 * pulse, "v(vinn)": 0.5 + 0 * time}
    [(edge, charges)] = switch.kicks(run, VDD)
    assert edge == pytest.approx(99.5e-9)
    assert charges["vinp"] == pytest.approx(12e-12) and charges["vinn"] == pytest.approx(-12e-12)


def test_kick_past_the_end_of_the_run_fails():
    time = np.arange(0, 200e-9, 1e-9)
    run = {"time": time, "v(smp)": np.where(time < 100e-9, VDD, 0.0)} | {
        name: 0 * time for name in ["v(srcp)", "v(vinp)", "v(srcn)", "v(vinn)"]}
    with pytest.raises(RunError, match="does not cover"):
        switch.kicks(run, VDD)


# NETLIST
def test_flattening_maps_ports_and_names():
    cell = switch.flatten(switch.read_subcircuits(NETLIST), switch.instance_nets(DECK))
    devices = {device.path: device for device in cell.devices}
    assert sorted(devices) == ["xdut.xboot_p.xm3", "xdut.xboot_p.xm4", "xdut.xm1", "xdut.xm2", "xdut.xm5"]
    boot = devices["xdut.xboot_p.xm3"]
    assert (boot.drain, boot.gate, boot.source, boot.body) == ("v(xdut.mid)", "v(xdut.gate_p)", "v(vinp)", "0")
    assert boot.thick and boot.rating(VDD) == 5.0 and (boot.width, boot.length) == (2.0, 0.5)
    assert boot.current == "@m.xdut.xboot_p.xm3.msky130_fd_pr__nfet_g5v0d10v5[id]"
    pull = devices["xdut.xboot_p.xm4"]
    assert (pull.kind, pull.drain, pull.source, pull.body) == ("p", "v(xdut.xboot_p.top)", "v(vdd_sw)", "v(vdd_sw)")
    assert not pull.thick and pull.rating(VDD) == VDD
    assert devices["xdut.xm1"].drain == "v(bpp0)" and devices["xdut.xm1"].threshold == pytest.approx(100e-9 * 4 / 0.15 * 2)
    assert devices["xdut.xm2"].source == "0"
    [capacitor] = cell.capacitors
    assert (capacitor.path, capacitor.top, capacitor.bottom) == ("xdut.xboot_p.xc1", "v(xdut.xboot_p.top)", "v(vinp)")
    assert switch.switch_gates(cell) == {"p": "v(xdut.gate_p)"}
    assert "v(xdut.xboot_p.top)" in cell.nets and "v(smp)" in cell.nets


def test_missing_subcircuit_fails():
    with pytest.raises(RunError, match="no subcircuit sample_switch"):
        switch.flatten(switch.read_subcircuits(NETLIST.replace("sample_switch", "other")), ["a"])


def test_bench_marks_place_saves_before_and_table_after_the_run(tmp_path):
    text = switch.BENCH.read_text()
    deck = switch.write_deck(tmp_path, "header.spice", "cells.spice", text, ["v(smp)", "@m.xdut.xm1.msky130_fd_pr__nfet_01v8[id]"])
    lines = deck.read_text().splitlines()
    assert lines[1:3] == [".include header.spice", ".include cells.spice"]
    start = next(index for index, line in enumerate(lines) if line.startswith("tran "))
    saves = [index for index, line in enumerate(lines) if "@m.xdut.xm1" in line]
    assert saves[0] < start < saves[1] and lines[saves[1]].startswith(f"wrdata {switch.TABLE} v(smp) @m.")
    with pytest.raises(RunError, match="headings"):
        switch.write_deck(tmp_path, "h", "c", text.replace(switch.TABLE_MARK, "* TABLE"), ["v(smp)"])


def test_garbled_table_fails(tmp_path):
    path = tmp_path / switch.TABLE
    path.write_text(" time v(smp)\n 0.0 1.8\n 1e-9 1.7e\n")
    with pytest.raises(RunError):
        read_wrdata(path)
    with pytest.raises(RunError, match="missing"):
        read_wrdata(tmp_path / "absent.txt")
