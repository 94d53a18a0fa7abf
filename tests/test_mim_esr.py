import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import mim_esr  # noqa: E402

# Two working MIMs on ap and an, a shorted dummy, the divider's lead and one outside the
# amplifier, as `listing expand` prints them
LISTING = """\
\tCLAIR test

     1 : clair test
    57 : r.xdut.xcaps.x3.r1 xdut.ap xdut.xcaps.x3.1 r=55m
    59 : c.xdut.xcaps.x3.c1 xdut.xcaps.x3.1 xdut.inp cmim_core l=    1.150000000000000e+00     w=    1.140000000000000e+00     scale=1
    57 : r.xdut.xcaps.x7.r1 xdut.an xdut.xcaps.x7.1 r=55m
    59 : c.xdut.xcaps.x7.c1 xdut.xcaps.x7.1 xdut.out cmim_core l=    1.150000000000000e+01     w=    1.150000000000000e+01     scale=1
    57 : r.xdut.xcaps.x9.r1 xdut.ap xdut.xcaps.x9.1 r=55m
    59 : c.xdut.xcaps.x9.c1 xdut.xcaps.x9.1 xdut.ap cmim_core l=    1.150000000000000e+01     w=    1.150000000000000e+01     scale=1
    57 : r.xdut.xdivider.x0.r1 xdut.fa xdut.xdivider.x0.1 r=55m
    59 : c.xdut.xdivider.x0.c1 xdut.xdivider.x0.1 xdut.fb cmim_core l=    2.400000000000000e+01     w=    2.400000000000000e+01     scale=1
    57 : r.xadd.r1 xdut.ap xadd.1 r=55m
    59 : c.xadd.c1 xadd.1 0 cmim_core l=    2.000000000000000e+00     w=    2.000000000000000e+00     scale=1
    76 : .end
"""


def schematics(tmp_path, caps_on_inputs=2):
    """A root whose ip/ holds the three cells with caps_on_inputs MIMs on ap and an."""
    ip = tmp_path / "ip"
    ip.mkdir()
    lines = [f"xc{n} {'ap' if n % 2 else 'an'} inp cap_cmim w=1u l=1u" for n in range(caps_on_inputs)]
    (ip / "clair_caps.sp").write_text(".subckt clair_caps inp inn ap an out vcm\n"
                                      + "\n".join(lines) + "\nxd vcm vcm cap_cmim w=1u l=1u\n.ends\n")
    (ip / "clair_trim.sp").write_text(".subckt clair_trim ap an\n.ends\n")
    (ip / "clair_divider.sp").write_text(
        ".subckt clair_divider fb fa ft vx vss\nxcff fa fb cap_cmim w=24u l=24u\n.ends\n")
    return tmp_path


def test_listing_gives_plates_and_sizes():
    mims = {mim.path: mim for mim in mim_esr.read_listing(LISTING)}
    assert len(mims) == 5
    unit = mims["xdut.xcaps.x3"]
    assert (unit.top, unit.bottom) == ("xdut.ap", "xdut.inp")
    assert unit.width_um == pytest.approx(1.14) and unit.length_um == pytest.approx(1.15)
    assert mims["xdut.xcaps.x7"].bottom == "xdut.out"


def test_dummies_and_outside_devices_are_left_out():
    found = mim_esr.amplifier_mims(mim_esr.read_listing(LISTING), ("ap", "an"))
    assert [mim.path for mim in found] == ["xdut.xcaps.x3", "xdut.xcaps.x7"]


def test_resistance_puts_the_pole_at_tau(tmp_path):
    lines = mim_esr.alter_lines(mim_esr.read_listing(LISTING), root=schematics(tmp_path))
    assert len(lines) == 2
    unit_ohm = float(lines[0].split("=")[-1])
    feedback_ohm = float(lines[1].split("=")[-1])
    assert unit_ohm == pytest.approx(1e-9 / (1.5e-15 * 1.14 * 1.15), rel=1e-4)
    assert feedback_ohm == pytest.approx(1e-9 / (1.5e-15 * 11.5 * 11.5), rel=1e-4)
    assert lines[0].startswith("alter @r.xdut.xcaps.x3.r1[resistance] =")


def test_scale_raises_every_one_and_adds_the_lead(tmp_path):
    root = schematics(tmp_path)
    mims = mim_esr.read_listing(LISTING)
    plain = mim_esr.alter_lines(mims, root=root)
    scaled = mim_esr.alter_lines(mims, scale=10, root=root)
    assert len(scaled) == 3
    for low, high in zip(plain, scaled):
        assert float(high.split("=")[-1]) == pytest.approx(10 * float(low.split("=")[-1]))
    assert scaled[2] == "alter @r.xdut.xdivider.x0.r1[resistance] = 0.55"


def test_count_unlike_the_design_fails(tmp_path):
    with pytest.raises(mim_esr.EsrError, match="the design has 3"):
        mim_esr.alter_lines(mim_esr.read_listing(LISTING), root=schematics(tmp_path, 3))


def test_listing_without_mims_fails():
    with pytest.raises(mim_esr.EsrError, match="no cap_cmim"):
        mim_esr.read_listing("\tCLAIR test\n     1 : r1 a b 1k\n")


def test_core_without_its_resistor_fails():
    text = "\n".join(line for line in LISTING.splitlines() if "r.xdut.xcaps.x7.r1" not in line)
    with pytest.raises(mim_esr.EsrError, match="xdut.xcaps.x7 has no series resistor"):
        mim_esr.read_listing(text)


def test_failure_leaves_a_script_that_stops_ngspice(tmp_path):
    listing = tmp_path / "listing.txt"
    listing.write_text("garbled\n")
    output = tmp_path / "esr.ngs"
    assert mim_esr.main([str(listing), str(output)]) == 1
    text = output.read_text()
    assert text.startswith("*ng_script\n.control\n")
    assert "quit 1" in text
