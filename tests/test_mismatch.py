import pytest

from bench import mismatch

NETLIST = """.subckt cell a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=2 $ pull-down, sized for its fan-out
Np y a vdd vdd pmos_lvt l=20n
+ nfin=3
Nkeep y a vdd vdd pmos_lvt l=20n nfin=1 delvtrand=0.01
Rload y vss 1k
* Ncomment is not a device
Cw y vss {wirecap*cfactor}
.ends cell
"""

HEADER = """* tt
.include models.pm
.option seed=1 
.temp 25
.param vthsigma=0.012
"""


def test_every_transistor_without_a_draw_gets_one():
    text, changed = mismatch.mismatched_netlist(NETLIST)
    lines = text.splitlines()
    assert changed == 2
    assert lines[1] == f"Nn y a vss vss nmos_lvt l=20n nfin=2 {mismatch.DRAW} $ pull-down, sized for its fan-out"
    assert lines[2] == "Np y a vdd vdd pmos_lvt l=20n"
    assert lines[3] == f"+ nfin=3 {mismatch.DRAW}"
    assert lines[4].endswith("delvtrand=0.01")
    assert "* Ncomment is not a device" in lines
    assert text.count("agauss") == 2


def test_a_netlist_with_no_transistor_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.mismatched_netlist("Rload y vss 1k\n")
    drawn, _ = mismatch.mismatched_netlist(NETLIST)
    with pytest.raises(mismatch.MismatchError):
        mismatch.mismatched_netlist(drawn)


def test_the_seed_replaces_the_header_own():
    text = mismatch.seeded_header(HEADER, 13)
    assert ".option seed=13" in text and ".option seed=1 " not in text
    assert text.count(".option seed") == 1
    added = mismatch.seeded_header(HEADER.replace(".option seed=1 \n", ""), 12)
    assert added.rstrip().endswith(".option seed=12")


@pytest.mark.parametrize("seed", [0, -3, 1.5, "11"])
def test_a_bad_seed_fails(seed):
    with pytest.raises(mismatch.MismatchError):
        mismatch.seeded_header(HEADER, seed)


def test_a_header_without_vthsigma_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.seeded_header(HEADER.replace(".param vthsigma=0.012\n", ""), 11)
