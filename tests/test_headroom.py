import pytest

from chopref import headroom
from chopref.measure import MeasureError

NETLIST = """.subckt fsa_core INP INN VDD VSS
XMPT1 T1 BP VDD VDD sg13_hv_pmos w=896u l=8u ng=112 m=1
XMPG4R1S0 SG4A V1P RG41N1 VDD sg13_hv_pmos w=1u l=2u ng=2 m=1
XMSV1P0 BV1P0 W0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XCF1P V1P VSS cap_cmim w=4.6e-6 l=4.6e-6 m=1
.ends
.subckt integrator INP INN VG IB VDD VSS
XMNT T IB VSS VSS sg13_hv_nmos w=32u l=4u ng=2 m=1
.ends
"""


def test_devices_lists_mos_of_one_cell_only():
    assert headroom.devices(NETLIST, "fsa_core") == [
        ("XMPT1", "sg13_hv_pmos"), ("XMPG4R1S0", "sg13_hv_pmos"), ("XMSV1P0", "sg13_hv_nmos")]
    assert headroom.devices(NETLIST, "integrator") == [("XMNT", "sg13_hv_nmos")]


def test_devices_rejects_missing_cell():
    with pytest.raises(MeasureError):
        headroom.devices(NETLIST, "bgr_core")


@pytest.mark.parametrize("name, excluded", [
    ("XMPG4R1S0", True), ("XMPSAR1", True), ("XMNQLA", True), ("XMNQOB", True), ("XMPQGA", True), ("XMPKR2", True), ("XMSV1P0", True), ("XMD1A", True),
    ("XMPT1", False), ("XMPG4TA", False), ("XMNTO5A", False), ("XMNQTA", False), ("XMPBKU", False), ("XMPVR5", False),
    ("XMPQUA", False), ("XMPQWB", False)])
def test_exclusions_name_triode_devices_only(name, excluded):
    assert (headroom.exclusion("fsa_core", name) is not None) == excluded


def test_integrator_tail_is_never_excluded():
    assert headroom.exclusion("integrator", "XMPT") is None


def test_probes_are_read_back_and_gaps_fail():
    entries = [("xfsa", "XMPT1", "sg13_hv_pmos")]
    deck = headroom.probes(entries)
    assert "@n.xfsa.xmpt1.nsg13_hv_pmos[vdss]" in deck
    log = "\n".join(f"d0_{quantity} = 0.5" for quantity in headroom.QUANTITIES)
    assert headroom.read_probes(log, 1)[0]["vsat"] == 0.5
    with pytest.raises(MeasureError):
        headroom.read_probes(log.replace("d0_vsat = 0.5", ""), 1)


def row(name, margin_mv, cell="integrator", excluded=None, ids=5e-7):
    return {"cell": cell, "name": name, "margin_mv": margin_mv, "excluded": excluded, "ids": ids,
            "vds": 0.3, "vdss": 0.1}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_least_margin_in_either_order(order):
    rows = [row("xint.xmpt", 80.0), row("xint.xmpa", 35.0)][::order]
    assert headroom.worst(rows, ("integrator",))["name"] == "xint.xmpa"


def test_worst_skips_excluded_devices_and_other_cells():
    rows = [row("xint.xmpt", 80.0), row("xint.xmpa", 5.0, excluded="triode"), row("xfsa.xmpt1", 1.0, "fsa_core")]
    assert headroom.worst(rows, ("integrator",))["name"] == "xint.xmpt"


def test_worst_fails_on_a_missing_margin_or_no_device():
    rows = [row("xint.xmpt", 80.0), row("xint.xmpa", 35.0)]
    del rows[1]["margin_mv"]
    with pytest.raises(MeasureError):
        headroom.worst(rows, ("integrator",))
    with pytest.raises(MeasureError):
        headroom.worst([row("xint.xmpt", float("nan"))], ("integrator",))
    with pytest.raises(MeasureError):
        headroom.worst([row("xfsa.xmpt1", 1.0, "fsa_core")], ("integrator",))


def test_device_current_reads_one_device_and_fails_without_it():
    rows = [row("xstart.xmc", 0, "startup", ids=3e-9), row("xstart.xms1", 0, "startup", ids=-2e-12)]
    assert headroom.device_current(rows, "xstart.XMC") == 3e-9
    assert headroom.device_current(rows, "xstart.XMS1") == -2e-12
    with pytest.raises(MeasureError):
        headroom.device_current(rows, "xstart.XMS3")
    del rows[0]["ids"]
    with pytest.raises(MeasureError):
        headroom.device_current(rows, "xstart.XMC")


def output_rows(source, sink):
    names = [f"xint.{name.lower()}" for name in headroom.INTEGRATOR_OUTPUT]
    return [row(names[0], 100.0, ids=source), row(names[1], 100.0, ids=sink)]


def test_output_current_is_the_sourcing_device():
    assert headroom.output_current(output_rows(500e-9, 499e-9)) == 500e-9


@pytest.mark.parametrize("source, sink", [(500e-9, 250e-9), (250e-9, 500e-9), (-500e-9, -500e-9)])
def test_output_current_fails_when_the_pair_does_not_carry_one_current(source, sink):
    with pytest.raises(MeasureError):
        headroom.output_current(output_rows(source, sink))


def test_output_current_fails_without_the_sinking_device():
    with pytest.raises(MeasureError):
        headroom.output_current(output_rows(500e-9, 500e-9)[:1])


def test_clamp_share_is_a_percentage_of_the_output():
    assert headroom.clamp_share(2e-9, 500e-9) == pytest.approx(0.4)
    assert headroom.clamp_share(500e-9, 2e-9) == pytest.approx(25000)
    with pytest.raises(MeasureError):
        headroom.clamp_share(2e-9, 0.0)


@pytest.mark.parametrize("shift, label", [(-50, "cm_minus50_"), (0, ""), (50, "cm_plus50_")])
def test_shift_labels_name_the_figures(shift, label):
    assert headroom.shift_label(shift) == label


def test_block_deck_shifts_the_integrator_common_mode():
    deck = headroom.block_deck("h.spice", "n.spice", 0.9, 0.28, 0.28, [], -0.05)
    assert "bcm cm 0 v = v(xfsa.vr5) + (-0.05)\n" in deck
    assert "bcm cm 0 v = v(xfsa.vr5) + (0)\n" in headroom.block_deck("h.spice", "n.spice", 0.9, 0.28, 0.28, [])


def test_startup_devices_enter_the_core_table():
    entries = [("xstart", "XMC", "sg13_hv_pmos")]
    values = {0: {"vds": -0.9, "vgs": -0.5, "vth": -0.4, "vdss": 0.1, "vsat": 0.8, "ids": 3e-9}}
    rows = headroom.table(entries, values)
    assert rows[0]["cell"] == "startup" and rows[0]["name"] == "xstart.xmc"
    assert headroom.device_current(rows, "xstart.XMC") == 3e-9


def test_read_value_reads_a_named_line_and_fails_without_it():
    log = "vgi_v = 9.250000e-01\ncm_v = 5.1e-01\n"
    assert headroom.read_value(log, "cm_v") == pytest.approx(0.51)
    with pytest.raises(MeasureError):
        headroom.read_value(log, "vg_v")
