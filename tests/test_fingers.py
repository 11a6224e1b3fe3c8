import pytest

from belowband import fingers

NETLIST = """\
* NGSPICE file created from demo_flat.ext - technology: sky130A

.subckt demo_flat in out vdd vss
X0 out in a_10_20# vss sky130_fd_pr__nfet_01v8_lvt ad=0.6 pd=4 as=0.5 ps=3 w=2 l=0.15
X1 a_10_20# in out vss sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1 as=0.1 ps=2 w=2 l=0.15
X2 out in a_10_20# vss sky130_fd_pr__nfet_01v8_lvt ad=0 pd=0 as=0 ps=0 w=2 l=0.15
X3 out in vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.3 pd=2 as=0.3 ps=2 w=3 l=0.35
X4 out in vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.3 pd=2 as=0.3 ps=2 w=3 l=0.5
X5 out vss sky130_fd_pr__cap_mim_m3_1 l=15.7 w=15.7
C0 ota_core_0/m1_13# out 1.5f
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XM")]


def params(tokens):
    return dict(token.split("=", 1) for token in tokens if "=" in token)


def test_parallel_fingers_become_one_device():
    merged = fingers.merge(NETLIST, "demo")
    nmos = [tokens for tokens in devices(merged) if "nfet" in tokens[5]]
    assert len(nmos) == 1
    drain, gate, source, bulk = nmos[0][1:5]
    assert (drain, gate, source, bulk) == ("a_10_20", "in", "out", "vss")
    values = params(nmos[0])
    assert values["w"] == "6" and values["nf"] == "3" and values["l"] == "0.15"
    # drain side is a_10_20: X0's and X2's source, X1's drain
    assert float(values["ad"]) == pytest.approx(0.5 + 0.2 + 0)
    assert float(values["pd"]) == pytest.approx(3 + 1 + 0)
    assert float(values["as"]) == pytest.approx(0.6 + 0.1 + 0)
    assert float(values["ps"]) == pytest.approx(4 + 2 + 0)


def test_other_lengths_stay_apart_and_names_are_safe():
    merged = fingers.merge(NETLIST, "demo")
    assert len([tokens for tokens in devices(merged) if "pfet" in tokens[5]]) == 2
    assert ".subckt demo in out vdd vss" in merged
    assert "C0 ota_core_0_m1_13 out 1.5f" in merged
    assert "X5 out vss sky130_fd_pr__cap_mim_m3_1 l=15.7 w=15.7" in merged
    assert "#" not in merged and "/" not in merged.split("\n", 2)[2]


def test_scaled_numbers():
    assert fingers.number("1.04184k") == pytest.approx(1041.84)
    assert fingers.number("2.5meg") == pytest.approx(2.5e6)
    assert fingers.number("0.58") == 0.58
    with pytest.raises(fingers.NetlistError, match="not a number"):
        fingers.number("15.7w")


def test_fingers_count_is_kept():
    assert fingers.count_transistors(NETLIST) == 5
    assert fingers.count_transistors(fingers.merge(NETLIST)) == 3


@pytest.mark.parametrize("broken, message", [
    (NETLIST.replace("w=3 l=0.35", "w=3 l=0.35 M=2"), "already multiplied"),
    (NETLIST.replace(" ad=0.3 pd=2 as=0.3 ps=2 w=3 l=0.5", " w=3 l=0.5"), "not understood"),
    (NETLIST.replace(".ends\n", ""), "no .ends"),
])
def test_broken_netlists_fail(broken, message):
    with pytest.raises(fingers.NetlistError, match=message):
        fingers.merge(broken)


def test_command_fails_on_a_netlist_without_transistors(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt empty a b\nC0 a b 1f\n.ends\n")
    assert fingers.main([str(source), "--out", str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_second_subcircuit_keeps_its_name():
    merged = fingers.merge(NETLIST + NETLIST.replace("demo_flat", "other_flat"))
    assert ".subckt demo_flat in out vdd vss" in merged
    assert ".subckt other_flat in out vdd vss" in merged
