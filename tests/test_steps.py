"""Array steps arithmetic and netlist reading"""

import pytest

from mocspan import steps


LEAVES = """
** two small cells
.subckt array TOP P VSS
XC0 TOP P sky130_fd_pr__cap_mim_m3_1 W=3.386 L=3.386 MF=1 m=1
XC1 TOP P sky130_fd_pr__cap_mim_m3_1 W=3.386
+ L=3.386 MF=1 m=2
XC2 TOP VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=1 MF=1 m=1
Cw_top TOP VSS 12f m=1
XM1 P G VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
.ends
.subckt pair A B P VSS
xleft A P VSS array
xright B P VSS array
Cw_a A VSS 3f
.ends
"""


def capacitors():
    return steps.flatten_capacitors(steps.parse_subcircuits(LEAVES), "pair")


def test_mim_on_a_node_through_the_hierarchy():
    print("reading MIM capacitors two levels down")
    on_a = steps.capacitors_on(capacitors(), "a")
    assert sorted(capacitor.name for capacitor in on_a) == ["cw_a", "xleft.cw_top", "xleft.xc0", "xleft.xc1", "xleft.xc2"]
    # 3 units of 3.536 um square and one 2.15 x 1.15 um plate at 2 fF/um2
    assert steps.mim_farads(on_a, 2.0e-15, 0.15) == pytest.approx((3 * 3.536**2 + 2.15 * 1.15) * 2.0e-15, rel=1e-9)
    assert steps.wire_farads(on_a) == pytest.approx(15e-15)


def test_mim_between_two_nets():
    switched = steps.capacitors_on(capacitors(), "a", "p")
    assert steps.mim_farads(switched, 2.0e-15, 0.15) == pytest.approx(3 * 25.006592e-15, rel=1e-6)
    assert steps.capacitors_on(capacitors(), "b", "p")[0].name.startswith("xright.")


def test_mim_model_at_the_corners():
    print("reading the kit's MIM parameters")
    text = """
.param sw_cap_mim_ca = {2e-15+corner_factor*2.299999999999998e-16} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.027,1)
.param sw_cap_mim_dw = {1.5e-07+corner_factor*9.499999999999999e-08} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,2.4e-08,1)
"""
    area, offset = steps.mim_values(text)
    assert area == pytest.approx(2.23e-15)
    assert offset == pytest.approx(0.245)
    assert steps.mim_values(text, corner_factor=0) == pytest.approx((2.0e-15, 0.15))


def test_garbled_netlists_fail():
    print("checking that broken netlists are refused")
    with pytest.raises(steps.NetlistError):
        steps.flatten_capacitors(steps.parse_subcircuits(LEAVES.replace(" L=3.386 MF=1 m=2", " MF=1 m=2")), "pair")
    with pytest.raises(steps.NetlistError):
        steps.parse_subcircuits(LEAVES.replace(".ends\n.subckt pair", ".subckt pair"))
    with pytest.raises(steps.NetlistError):
        steps.flatten_capacitors(steps.parse_subcircuits(LEAVES.replace("xright B P VSS array", "xright B P array")), "pair")
    with pytest.raises(steps.NetlistError):
        steps.flatten_capacitors(steps.parse_subcircuits(LEAVES), "channel")
    with pytest.raises(steps.NetlistError):
        steps.mim_values(".param sw_cap_mim_ca = 2e-15\n")
    with pytest.raises(steps.NetlistError):
        steps.spice_number("12 f")


def test_step_errors_in_lsb():
    print("checking step arithmetic against known answers")
    # A: 0.25 V ideal; a 0.2461 V step is 0.5 LSB short
    in_lsb, error = steps.step_error_lsb(0.25 - 0.5 / 128, 8, +1, 1.0, 1.0)
    assert in_lsb == pytest.approx(31.5)
    assert error == pytest.approx(-0.5)
    # a down step is judged along its own direction
    assert steps.step_error_lsb(-(0.125 + 0.25 / 128), 4, -1, 1.0, 1.0)[1] == pytest.approx(0.25)
    # a step the wrong way is a large error, not a small one
    assert steps.step_error_lsb(0.125, 4, -1, 1.0, 1.0)[1] == pytest.approx(-32)
    # auxiliary: VREF2 = 0.25 V and 8 units make 8 LSB of VREF1 / 128
    assert steps.step_error_lsb(0.0625, 8, +1, 0.25, 1.0) == pytest.approx((8.0, 0.0))
    with pytest.raises(ValueError):
        steps.step_error_lsb(0.0625, 8, 0, 0.25, 1.0)


def test_node_totals_and_ratio():
    # 8 units of 25 fF swinging 1 V move an 800 fF node by 0.25 V
    assert steps.node_farads(200e-15, 1.0, 0.25) == pytest.approx(800e-15)
    assert steps.node_farads(200e-15, -1.0, -0.25) == pytest.approx(800e-15)
    with pytest.raises(ValueError):
        steps.node_farads(200e-15, 1.0, -0.25)
    with pytest.raises(ValueError):
        steps.node_farads(200e-15, 1.0, 0.0)
    # 25 fF in series with a 0.5 V step onto 800 fF gives 15.15 mV
    assert steps.injected_farads(25e-15, 0.5, 0.5 * 25 / 825) == pytest.approx(800e-15)
    # B of 0.125 V against an auxiliary LSB 3 % short
    assert steps.ratio_error_lsb(-0.125, 0.97 / 128) == pytest.approx(16 / 0.97 - 16)
    assert steps.non_mim_percent(800e-15, 776e-15) == pytest.approx(3.0)


def test_pwl_holds_levels_between_edges():
    text = steps.pwl([(0.0, 0), (10e-9, 1), (20e-9, 1), (30e-9, 0)], 1.8, 40e-9)
    assert text == "PWL(0 0 1.00000e-08 0 1.01000e-08 1.8 3.00000e-08 1.8 3.01000e-08 0 4.00000e-08 0)"


def test_program_reads_every_step_once():
    _, _, _, planned, stop = steps.program()
    names = [step.name for step in planned]
    assert len(names) == len(set(names))
    for name in ("msb_a_up", "msb_a_down", "msb_b_up", "msb_b_down"):
        assert name in names
    assert sum(name.startswith("aux_") for name in names) == 16
    assert steps.settled(max(step.clock for step in planned) + 1) < stop
