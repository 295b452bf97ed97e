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
    ("XMPG4R1S0", True), ("XMPSAR1", True), ("XMPKR2", True), ("XMSV1P0", True), ("XMD1A", True),
    ("XMPT1", False), ("XMPG4TA", False), ("XMNTO5A", False), ("XMNQTA", False), ("XMPBKU", False), ("XMPVR5", False)])
def test_exclusions_name_triode_devices_only(name, excluded):
    assert (headroom.exclusion("fsa_core", name) is not None) == excluded


def test_integrator_tail_is_never_excluded():
    assert headroom.exclusion("integrator", "XMNT") is None


def test_probes_are_read_back_and_gaps_fail():
    entries = [("xfsa", "XMPT1", "sg13_hv_pmos")]
    deck = headroom.probes(entries)
    assert "@n.xfsa.xmpt1.nsg13_hv_pmos[vdss]" in deck
    log = "\n".join(f"d0_{quantity} = 0.5" for quantity in headroom.QUANTITIES)
    assert headroom.read_probes(log, 1)[0]["vsat"] == 0.5
    with pytest.raises(MeasureError):
        headroom.read_probes(log.replace("d0_vsat = 0.5", ""), 1)
