import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import MeasurementError, netlist  # noqa: E402

CASES = Path(__file__).parent / "cases" / "calc"


def read(case):
    return (CASES / case).read_text()


# devices by their nets

def test_fingers_are_found_by_their_nets_and_summed():
    devices = netlist.find_devices(read("fingers.spice"))
    m1 = devices["m1"]
    assert (m1.drain, m1.gate, m1.source) == ("out_p", "gate_p", "in_p")
    assert m1.width == pytest.approx(10e-6, rel=1e-9)
    assert m1.length == pytest.approx(0.13e-6, rel=1e-9)
    assert m1.fingers == 5
    assert devices["m2"].fingers == 2
    assert devices["mx1"].width == pytest.approx(3e-6, rel=1e-9)
    assert devices["mx1"].fingers == devices["mx2"].fingers == 2
    assert devices["mx1"].source == devices["mx2"].source == "tail"
    assert "rs1" not in devices and "rs2" not in devices
    assert "mc1" not in devices and "mc2" not in devices
    assert [instance.name for instance in devices["rb2"].instances] == ["x15"]
    assert [instance.name for instance in devices["cc2"].instances] == ["x16"]
    assert [instance.name for instance in devices["cn1"].instances] == ["x17"]


def test_leaves_of_a_hierarchical_netlist_are_found():
    devices = netlist.find_devices(read("hierarchy.spice"))
    assert devices["m2"].width == pytest.approx(40e-6, rel=1e-9)
    assert devices["m2"].fingers == 20
    assert [instance.name for instance in devices["rb1"].instances] == ["xp.xrb"]
    assert [instance.nets for instance in devices["cc2"].instances] == [("gate_n", "in_p")]


def test_cascode_is_found_between_the_pair_and_the_output():
    devices = netlist.find_devices(read("cascode.spice"))
    m1, mc1, mc2 = devices["m1"], devices["mc1"], devices["mc2"]
    assert (m1.drain, m1.gate, m1.source) == ("drain_p", "gate_p", "in_p")
    assert devices["m2"].drain == "drain_n"
    assert m1.width == pytest.approx(6e-6, rel=1e-9) and m1.fingers == 3
    assert (mc1.drain, mc1.gate, mc1.source) == ("out_p", "vcas", "drain_p")
    assert (mc2.drain, mc2.gate, mc2.source) == ("out_n", "vcas", "drain_n")
    assert mc1.width == mc2.width == pytest.approx(8e-6, rel=1e-9)
    # the replica's cascode sits on the same gate line and is no part of the pair
    assert all("xbias" not in net for device in devices.values()
               for instance in device.instances for net in instance.nets)
    assert "cn1" not in devices and "cn2" not in devices


def test_degenerated_q_cell_is_found_through_its_source_resistors():
    devices = netlist.find_devices(read("degenerated.spice"))
    mx1, mx2 = devices["mx1"], devices["mx2"]
    assert (mx1.drain, mx1.gate, mx1.source) == ("out_p", "out_n", "source_p")
    assert (mx2.drain, mx2.gate, mx2.source) == ("out_n", "out_p", "source_n")
    assert mx1.width == mx2.width == pytest.approx(7e-6, rel=1e-9)
    assert mx1.length == pytest.approx(0.5e-6, rel=1e-9)
    assert [instance.name for instance in mx1.instances] == ["x12", "x14"]
    assert [instance.name for instance in mx2.instances] == ["x13", "x15"]

    rs1, rs2 = devices["rs1"], devices["rs2"]
    assert (rs1.model, rs1.ends) == ("rsil", ("source_p", "tail"))
    assert rs2.ends == ("source_n", "tail")
    assert [instance.name for instance in rs1.instances] == ["x16"]
    assert [instance.name for instance in rs2.instances] == ["x17"]
    # the DAC's sink on tail is no part of the Q-cell
    assert all(instance.name != "x18" for device in devices.values() for instance in device.instances)


def test_q_cell_copies_are_biased_at_their_source_nets():
    nets = netlist.bias_nets(netlist.find_devices(read("degenerated.spice")))
    assert {"source_p", "source_n", "tail", "out_p", "out_n"} <= nets
    assert "source_p" not in netlist.bias_nets(netlist.find_devices(read("cascode.spice")))


def test_q_cell_copy_takes_the_source_voltage(tmp_path, monkeypatch):
    device = netlist.find_devices(read("degenerated.spice"))["mx2"]
    voltages = {"out_p": 1.07, "out_n": 1.08, "source_n": 0.352, "source_p": 0.351, "tail": 0.294}
    decks = []

    def simulate(deck, folder, name):
        decks.append(deck)
        (folder / f"{name}_noise.txt").write_text(
            "frequency onoise_spectrum\n1.95e9 2e-12\n1.96e9 2e-12\n1.97e9 2e-12\n")
        return "dev_gm = 6.9e-04\ndev_gmb = 1.2e-04\ndev_gds = 2.0e-05\ndev_cgg = 2.1e-14\n"

    monkeypatch.setattr(netlist.run, "simulate", simulate)
    corner = netlist.run.Corner("tt", tmp_path, tmp_path / "tt.spice", tmp_path / "core.spice", 27, 1.2)
    values = netlist.transistor("mx2", device, voltages, corner)
    lines = decks[0].splitlines()
    assert "vdrain supply 0 1.08" in lines
    assert "vgate gate 0 dc 1.07 ac 1" in lines
    assert "vsource source 0 0.352" in lines
    assert values["gmb"] == pytest.approx(1.2e-4, rel=1e-9, abs=0)
    assert values["sid"] == pytest.approx(4e-24, rel=1e-9, abs=0)


@pytest.mark.parametrize("changes, reason", [
    ([("X17 tail source_n vss rsil l=14.6u w=0.5u b=3 ps=0.18u\n", "")],
     "no RS2, an rsil from source_n to tail"),
    ([("X16 source_p tail vss", "X16 source_p vss vss")], "no RS1, an rsil from source_p to tail"),
    ([("X14 out_p out_n source_p", "X14 out_p out_n tail")], "fingers of MX1 end on source_p and tail"),
    ([("X13 out_n out_p source_n", "X13 out_n vss source_n"),
      ("X15 source_n out_p out_n", "X15 source_n vss out_n")],
     "no MX2, an sg13_lv_nmos with its gate on out_p and its drain on out_n"),
], ids=["no_rs2", "rs1_to_vss", "mx1_on_two_sources", "no_mx2"])
def test_broken_q_cell_fails(changes, reason):
    text = read("degenerated.spice")
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    with pytest.raises(MeasurementError, match=reason):
        netlist.find_devices(text, "degenerated.spice")


def test_tune_bank_on_the_outputs_is_no_part_of_the_amplifier():
    without = netlist.find_devices(read("degenerated.spice"))
    devices = netlist.find_devices(read("tune_bank.spice"))
    assert devices.keys() == without.keys()
    for role, device in without.items():
        names = [instance.name for instance in device.instances]
        assert [instance.name for instance in devices[role].instances] == names

    # the bank is carried into the plain stage untouched
    _, leaves = netlist.core(netlist.plain_core(read("tune_bank.spice"), 2, 1.5))
    by_name = {leaf.name: leaf for leaf in leaves}
    assert by_name["x24"].nets == ("xtune_a0", "xtune_on0", "xtune_b0", "vss")
    assert by_name["x34"].params == {"l": "14.2u", "w": "14.2u"}


@pytest.mark.parametrize("case, reason", [
    ("no_m1.spice", "no M1"),
    ("mixed_l.spice", "fingers of M1 differ in l"),
    ("garbled.spice", "cannot parse"),
    ("no_cascode.spice", "no MC2"),
])
def test_bad_netlist_fails(case, reason):
    with pytest.raises(MeasurementError, match=reason):
        netlist.find_devices(read(case), case)


def test_pair_on_two_drains_fails():
    text = read("cascode.spice").replace("X3 drain_p gate_p in_p", "X3 out_p gate_p in_p")
    with pytest.raises(MeasurementError, match="fingers of M1 end on drain_p and out_p"):
        netlist.find_devices(text)


def test_spice_numbers():
    assert netlist.spice_number("21.6u") == pytest.approx(21.6e-6)
    assert netlist.spice_number("1meg") == pytest.approx(1e6)
    assert netlist.spice_number("2.5e-3") == pytest.approx(2.5e-3)
    assert netlist.spice_number("12nH") == pytest.approx(12e-9)
    with pytest.raises(MeasurementError):
        netlist.spice_number("0.1.3u")


def test_coils_of_the_top_level():
    root = Path(__file__).resolve().parents[1] / "netlist"
    found = netlist.coils((root / "pirqtank.spice").read_text(), (root / "coil.spice").read_text())
    assert found["out_p"] == pytest.approx((4e-9, 10))
    assert found["in_n"] == pytest.approx((24e-9, 10))


# the core rewritten

def test_flat_core_keeps_every_leaf():
    text = netlist.flat_core(read("hierarchy.spice"))
    ports, leaves = netlist.core(text)
    assert ports[:4] == ("vdd", "vss", "in_p", "in_n")
    assert len(leaves) == 14
    assert "xp_xm" in [leaf.name for leaf in leaves]
    assert netlist.find_devices(text)["m2"].fingers == 20


def test_plain_core_grounds_the_gates_and_widens_the_pair():
    text = netlist.plain_core(read("cascode.spice"), 4, 2.25)
    _, leaves = netlist.core(text)
    by_name = {leaf.name: leaf for leaf in leaves}

    # Cc's far end on vss, three 75 um caps on each gate
    assert by_name["x0"].nets == ("gate_p", "vss")
    assert by_name["x14"].nets == ("vss", "gate_n")
    for gate in ("gate_p", "gate_n"):
        caps = [leaf for leaf in leaves if set(leaf.nets) == {gate, "vss"} and leaf.model == "cap_cmim"]
        assert sum(netlist.spice_number(cap.params["w"]) * netlist.spice_number(cap.params["l"])
                   for cap in caps) == pytest.approx(3 * 75e-6**2 + 27e-6**2, rel=1e-6)

    # four more 2 um fingers a side, same nets and junctions as the first
    for side, drain in (("p", "drain_p"), ("n", "drain_n")):
        fingers, found = netlist.pair_fingers(leaves, side)
        assert found == drain
        assert len(fingers) == 7
        assert sum(netlist.spice_number(finger.params["w"]) for finger in fingers) == pytest.approx(14e-6)
    assert by_name["xplain_m2_3"].nets == ("in_n", "gate_n", "drain_n", "vss")
    assert by_name["xplain_m1_0"].params["ad"] == "0.68p"

    # shunt caps 1.5 times the side, so 2.25 times the area
    assert netlist.spice_number(by_name["x15"].params["w"]) == pytest.approx(18e-6, rel=1e-6)
    assert netlist.spice_number(by_name["x16"].params["l"]) == pytest.approx(18e-6, rel=1e-6)
    assert by_name["x22"].params["w"] == "30u"


def test_copy_of_a_multi_finger_device_is_one_finger():
    device = netlist.Instance("x", "xm1", ("out_p", "gate_p", "in_p", "vss"), "sg13_lv_nmos",
                              {"w": "40u", "l": "0.13u", "ng": "20", "as": "1p"})
    copy = netlist._finger_copy(device, "xcopy")
    assert copy.params == {"w": "2e-06", "l": "0.13u", "ng": "1"}
    with pytest.raises(MeasurementError, match="m="):
        netlist._finger_copy(netlist.Instance("x", "xm1", device.nets, device.model,
                                              {"w": "40u", "l": "0.13u", "m": "2"}), "xcopy")


def test_plain_core_without_shunt_caps_fails():
    with pytest.raises(MeasurementError, match="no CS1"):
        netlist.plain_core(read("hierarchy.spice"), 2, 1.0)


def test_plain_core_without_a_coupling_cap_fails():
    with pytest.raises(MeasurementError, match="no CC1"):
        netlist.plain_core(read("cascode.spice").replace("X0 gate_p in_n", "X0 gate_p in_p"), 2, 1.0)


# operating point and tank

def fake_ac(decks, tank_re):
    def simulate(deck, folder, name):
        decks.append(deck)
        (folder / "ac.txt").write_text("frequency coupling coupling coupling_n coupling_n\n"
                                       "1.9e9 0.88 0.01 0.87 0.01\n2.0e9 0.88 0.01 0.87 0.01\n")
        return f"op_0 = 0.69\nop_1 = 1.07\ntank_re = {tank_re}\ntank_im = -291.0\n"
    return simulate


def test_tank_is_read_from_the_outputs_after_the_coupling(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(netlist.run, "simulate", fake_ac(decks, 280.5))
    corner = netlist.run.Corner("ss_hot", tmp_path, tmp_path / "ss_hot.spice", tmp_path / "core.spice",
                                105, 1.08)
    voltages, coupling, tank = netlist.operating_point(corner, {"out_p", "gate_p", "vss"})
    assert voltages == {"gate_p": 0.69, "out_p": 1.07, "vss": 0.0}
    assert coupling["coupling_n"] == pytest.approx(abs(complex(0.87, 0.01)), rel=1e-9)
    assert tank == complex(280.5, -291.0)

    # the coupling is written before the port's drive gives way to the source on the outputs
    lines = decks[0].splitlines()
    assert "itank out_n out_p dc 0 ac 0" in lines[:lines.index(".control")]
    order = ["wrdata ac.txt coupling coupling_n", "alter vport ac = 0", "alter itank ac = 1",
             "print tank_re tank_im"]
    assert [lines.index(line) for line in order] == sorted(lines.index(line) for line in order)


def test_tank_without_loss_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(netlist.run, "simulate", fake_ac([], -12.0))
    corner = netlist.run.Corner("ff_cold", tmp_path, tmp_path / "ff_cold.spice", tmp_path / "core.spice",
                                -40, 1.32)
    with pytest.raises(MeasurementError, match="no loss left in the tank"):
        netlist.operating_point(corner, {"out_p", "gate_p"})


# the pair's part from the noise analysis

def test_finger_vectors_name_every_pair_finger():
    names = netlist.finger_vectors(netlist.plain_core(read("cascode.spice"), 1, 1.0))
    assert len(names) == 8
    assert names[0] == "onoise_n.xfix.xdut.xcore.x1.nsg13_lv_nmos"
    assert "onoise_n.xfix.xdut.xcore.xplain_m2_0.nsg13_lv_nmos" in names


def test_pair_part_sums_fingers_over_the_port():
    fingers = ["onoise_n.xfix.xdut.xcore.x1.nsg13_lv_nmos", "onoise_n.xfix.xdut.xcore.x2.nsg13_lv_nmos"]
    log = ("onoise_rport = 2.0e-09\n"
           "onoise_n.xfix.xdut.xcore.x1.nsg13_lv_nmos = 1.0e-09\n"
           "onoise_n.xfix.xdut.xcore.x2.nsg13_lv_nmos = 6.0e-10\n")
    # (1/2)^2 + (0.6/2)^2 = 0.25 + 0.09
    assert netlist.pair_part_from(log, fingers) == pytest.approx(0.34, rel=1e-9)
    with pytest.raises(MeasurementError, match="not printed"):
        netlist.pair_part_from(log, fingers + ["onoise_n.xfix.xdut.xcore.x3.nsg13_lv_nmos"])
    with pytest.raises(MeasurementError, match="port resistor"):
        netlist.pair_part_from(log.replace("2.0e-09", "0.0"), fingers)


# the plain stage's match

def test_reflection_of_twice_the_port():
    assert netlist.reflection_db(100) == pytest.approx(20 * math.log10(1 / 3), rel=1e-9)
    assert netlist.reflection_db(50) == -math.inf


class Stage:
    """Port admittance of a stage: conductance rising with the width, a shunt cap to tune."""

    def __init__(self, per_finger, base, susceptance):
        self.per_finger, self.base, self.susceptance = per_finger, base, susceptance
        self.runs = 0

    def __call__(self, copies, scale):
        self.runs += 1
        # real part grows a little faster than the width, as a load on gds makes it
        conductance = self.base + self.per_finger * copies * (1 + 0.004 * copies)
        return 1 / complex(conductance, self.susceptance + 0.004 * scale)


def test_retune_reaches_the_match_in_its_run_count():
    stage = Stage(per_finger=0.4e-3, base=11e-3, susceptance=-6e-3)
    copies, scale, s11_db = netlist.retune(stage, fingers=20)
    # 11 mS + 0.4 mS x 20 x 1.08 = 19.64 mS, and x 21 gives 20.11 mS, the closer to 20 mS
    assert copies == 21
    assert scale == pytest.approx(1.5, rel=1e-6)
    assert s11_db < -40
    assert stage.runs <= 2 + netlist.WIDTH_STEPS + 1 + netlist.SHUNT_STEPS


def test_retune_that_cannot_tune_out_the_pair_reports_its_miss():
    # the shunt caps would have to be negative
    stage = Stage(per_finger=0.4e-3, base=11e-3, susceptance=4e-3)
    _, scale, s11_db = netlist.retune(stage, fingers=20)
    assert scale == pytest.approx(netlist.SHUNT_RANGE[0])
    assert s11_db > netlist.MATCH_TARGET_DB


def test_retune_of_a_dead_stage_fails():
    with pytest.raises(MeasurementError, match="port impedance"):
        netlist.retune(lambda copies, scale: complex(math.nan, 0), fingers=20)
