"""Measurements of the PFD bench against signals with known answers"""

import numpy as np
import pytest

import measure
import pfd

VDD = 1.8
RAMP = 20e-12


def render(time, edges, start_high=False):
    """A 0 to VDD waveform that toggles at each edge, with linear ramps of RAMP."""
    level = np.full_like(time, VDD if start_high else 0.0)
    for index, edge in enumerate(sorted(edges)):
        rising = (index % 2 == 0) != start_high
        share = np.clip((time - edge) / RAMP + 0.5, 0, 1)
        level = level + (share if rising else -share) * VDD
    return level


def pulse_wave(pairs, stop, high=True):
    time = np.linspace(0, stop, int(stop / 2e-12) + 1)
    edges = [edge for pair in pairs for edge in pair]
    return time, render(time, edges, start_high=not high)


# pulses
def test_pulses_finds_each_high_pulse():
    time, wave = pulse_wave([(1e-9, 1.2e-9), (3e-9, 6e-9)], 10e-9)
    found = pfd.pulses(time, wave, VDD / 2)
    assert np.array(found) == pytest.approx(np.array([(1e-9, 1.2e-9), (3e-9, 6e-9)]), abs=1e-13)


def test_pulses_finds_low_pulses_of_a_complement():
    time, wave = pulse_wave([(2e-9, 2.5e-9)], 5e-9, high=False)
    assert np.array(pfd.pulses(time, wave, VDD / 2, high=False)) == pytest.approx(np.array([(2e-9, 2.5e-9)]), abs=1e-13)
    assert pfd.pulses(time, wave, VDD / 2) == []


def test_pulses_rejects_a_garbled_wave():
    with pytest.raises(measure.MeasureError):
        pfd.pulses([0.0, 1.0, 0.5], [0.0, 1.8, 0.0], 0.9)


def test_pulse_in_picks_the_window():
    found = [(1e-9, 2e-9), (21e-9, 22e-9)]
    assert pfd.pulse_in(found, 15e-9, 35e-9) == (21e-9, 22e-9)
    assert pfd.pulse_in(found, 5e-9, 15e-9) is None


def test_pulse_in_rejects_two_pulses():
    with pytest.raises(measure.MeasureError):
        pfd.pulse_in([(1e-9, 2e-9), (3e-9, 4e-9)], 0, 10e-9)


# figures
def test_overlap_of_known_pulses():
    up, dn = (1.00e-9, 1.25e-9), (1.02e-9, 1.24e-9)
    assert pfd.overlap(up, dn) == pytest.approx(220e-12)
    assert pfd.overlap(dn, up) == pytest.approx(220e-12)


def test_overlap_is_negative_when_the_pulses_miss():
    assert pfd.overlap((1e-9, 2e-9), (3e-9, 4e-9)) == pytest.approx(-1e-9)


def test_rise_mismatch_measures_each_output_from_its_own_input():
    up, dn = (1.020e-9, 3.2e-9), (3.035e-9, 3.2e-9)
    assert pfd.rise_mismatch(up, dn, 1e-9, 3e-9) == pytest.approx(15e-12)
    assert pfd.rise_mismatch(dn, up, 3e-9, 1e-9) == pytest.approx(15e-12)
    # swapped input edges would read 4 ns
    assert pfd.rise_mismatch(up, dn, 3e-9, 1e-9) == pytest.approx(4.015e-9)


def test_fall_mismatch_and_complement_skew():
    assert pfd.fall_mismatch((1e-9, 1.230e-9), (1e-9, 1.218e-9)) == pytest.approx(12e-12)
    assert pfd.complement_skew((1e-9, 1.2e-9), (0.993e-9, 1.209e-9)) == pytest.approx(9e-12)
    assert pfd.complement_skew((0.993e-9, 1.209e-9), (1e-9, 1.2e-9)) == pytest.approx(9e-12)


@pytest.mark.parametrize("call", [
    lambda: pfd.overlap(None, (1e-9, 2e-9)),
    lambda: pfd.rise_mismatch((1e-9, 2e-9), None, 0, 0),
    lambda: pfd.fall_mismatch(None, None),
    lambda: pfd.complement_skew((1e-9, 2e-9), None),
    lambda: pfd.width(None),
    lambda: pfd.clean_cycle((1e-9, 2e-9), (1e-9, 2e-9), None, 1e-9),
    lambda: pfd.hold_times((1e-9, 4e-9), None),
])
def test_missing_pulses_raise(call):
    with pytest.raises(measure.MeasureError):
        call()


def test_clean_cycle_follows_the_lead():
    overlap = 200e-12
    # ref 1 ns ahead: up is 1 ns longer
    assert pfd.clean_cycle((10e-9, 11.2e-9), (11e-9, 11.2e-9), 10e-9, 11e-9)
    # fb 1 ns ahead: dn is 1 ns longer
    assert pfd.clean_cycle((11e-9, 11e-9 + overlap), (10e-9, 11e-9 + overlap), 11e-9, 10e-9)
    # up left on from an earlier cycle never starts here
    assert not pfd.clean_cycle(None, (10e-9, 11.2e-9), 11e-9, 10e-9)
    # the lead read the wrong way round
    assert not pfd.clean_cycle((10e-9, 11.2e-9), (11e-9, 11.2e-9), 11e-9, 10e-9)


def test_hold_times_from_the_output_that_runs_alone():
    delay, release = pfd.hold_times((1e-9, 4e-9), (2.3e-9, 4.25e-9))
    assert delay == pytest.approx(1.3e-9)
    assert release == pytest.approx(250e-12)
    # the hold read against the wrong pulse comes out negative
    assert pfd.hold_times((2.3e-9, 4.25e-9), (1e-9, 4e-9))[0] < 0


def test_span_in_both_orders():
    assert pfd.span([3.0, 1.0, 2.0]) == (1.0, 3.0)
    assert pfd.span([1.0, 3.0]) == (1.0, 3.0)
    with pytest.raises(measure.MeasureError):
        pfd.span([])
    with pytest.raises(measure.MeasureError):
        pfd.span([1.0, float("nan")])


# the whole schedule
DELAY = 300e-12
OVERLAP = 200e-12
LEAD_OVERLAP = 170e-12
CUT = 3e-9
HOLD = 1.3e-9
RELEASE = 250e-12


def model_pfd(cut_clears=True):
    """Edges of an ideal PFD over the bench's schedule: input edges, each output's pulses, and
    the hold's low pulses, which start HOLD into a pulse that runs alone for longer."""
    ref, fb, up, dn, hold = [], [], [], [], []
    for index, (name, ref_edge, fb_edge, en_move, lim) in enumerate(pfd.SCHEDULE):
        base = pfd.slot_start(index)
        r = None if ref_edge is None else base + ref_edge
        f = None if fb_edge is None else base + fb_edge
        ref += [] if r is None else [r, r + pfd.INPUT_HIGH]
        fb += [] if f is None else [f, f + pfd.INPUT_HIGH]
        if en_move == "off":
            first = r if r is not None and r < f else f
            target = up if first == r else dn
            target.append((first + DELAY, base + pfd.EN_OFF + 300e-12))
            continue
        if r is None or f is None:
            start = (r if r is not None else f) + DELAY
            (up if r is not None else dn).append((start, start + CUT))
            hold.append((start + HOLD, start + CUT + RELEASE))
            continue
        if name == "after_cut_up" and not cut_clears:
            # up stays on from the cut slot until this fb edge resets both
            up[-1] = (up[-1][0], f + DELAY + OVERLAP)
            dn.append((f + DELAY, f + DELAY + OVERLAP))
            continue
        end = max(r, f) + DELAY + (OVERLAP if r == f else LEAD_OVERLAP)
        up.append((r + DELAY, end))
        dn.append((f + DELAY, end))
    return ref, fb, up, dn, hold


def waves_of(ref, fb, up, dn, hold, skew=5e-12):
    stop = pfd.slot_start(len(pfd.SCHEDULE))
    time = np.arange(0, stop, 2e-12)
    flat = lambda pairs: [edge for pair in pairs for edge in pair]
    return time, {
        "ref": render(time, ref), "fb": render(time, fb),
        "up": render(time, flat(up)), "dn": render(time, flat(dn)),
        "upb": render(time, [edge + skew for edge in flat(up)], start_high=True),
        "dnb": render(time, [edge - skew for edge in flat(dn)], start_high=True),
        "long_n": render(time, flat(hold), start_high=True),
    }


def test_judge_reads_an_ideal_pfd():
    time, waves = waves_of(*model_pfd())
    found = pfd.judge(time, waves, VDD)
    assert found["overlap"] == pytest.approx(OVERLAP, abs=1e-12)
    assert found["lead_overlap"] == pytest.approx(LEAD_OVERLAP, abs=1e-12)
    assert found["cuts"] == pytest.approx([CUT, CUT], abs=1e-12)
    assert found["mismatch"] == pytest.approx(0, abs=1e-12)
    assert found["skew"] == pytest.approx(5e-12, abs=1e-12)
    assert found["cut_clears"] and found["en_clears"] and found["lim_low_uncut"]
    assert found["holds"] == pytest.approx([HOLD, HOLD], abs=1e-12)
    assert found["hold_release"] == pytest.approx(RELEASE, abs=1e-12)
    assert found["hold_share"] == pytest.approx(HOLD / CUT, abs=1e-3)
    assert found["hold_clean"]


def slot_edge(name):
    return pfd.slot_start([row[0] for row in pfd.SCHEDULE].index(name))


def test_judge_sees_a_hold_in_lock():
    ref, fb, up, dn, hold = model_pfd()
    start = slot_edge("lock_dn") + DELAY
    hold = sorted(hold + [(start + 0.4e-9, start + 0.6e-9)])
    found = pfd.judge(*waves_of(ref, fb, up, dn, hold), VDD)
    assert not found["hold_clean"]


def test_judge_sees_a_hold_with_lim_low():
    ref, fb, up, dn, hold = model_pfd()
    start = slot_edge("lim_low") + DELAY
    hold = sorted(hold + [(start + HOLD, start + 2 * HOLD)])
    assert not pfd.judge(*waves_of(ref, fb, up, dn, hold), VDD)["hold_clean"]


def test_judge_sees_a_late_release():
    ref, fb, up, dn, hold = model_pfd()
    hold = [(begin, end + 1.5e-9) for begin, end in hold]
    found = pfd.judge(*waves_of(ref, fb, up, dn, hold), VDD)
    assert found["hold_release"] == pytest.approx(RELEASE + 1.5e-9, abs=1e-12)
    assert not found["hold_clean"]


def test_judge_fails_on_a_cut_without_a_hold():
    ref, fb, up, dn, hold = model_pfd()
    with pytest.raises(measure.MeasureError):
        pfd.judge(*waves_of(ref, fb, up, dn, hold[:1]), VDD)


def test_judge_sees_a_flip_flop_left_set_by_the_cut():
    time, waves = waves_of(*model_pfd(cut_clears=False))
    found = pfd.judge(time, waves, VDD)
    assert not found["cut_clears"]
    assert max(found["cuts"]) > 10e-9
    assert found["en_clears"]


def test_judge_rejects_a_missing_reference_edge():
    ref, fb, up, dn, hold = model_pfd()
    time, waves = waves_of(ref[2:], fb, up, dn, hold)
    with pytest.raises(pfd.BenchError):
        pfd.judge(time, waves, VDD)


# pump loads
NETLIST = """.subckt pfd ref fb en lim up upb dn dnb vdd vss
.ends
.subckt pump up upb dn dnb vdd vss
XMa a up b vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ mult=3 m=3
XMb a upb b vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 mult=1 m=1
XMc a dn b vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=1
xhalf dnb vdd vss half
.ends
.subckt half in vdd vss
XMd a in b vdd sky130_fd_pr__pfet_01v8 L=0.3 W=2 nf=1 m=2
cw_in in vss 4f m=1
.ends
"""
TOP = """.subckt top ref fb en lim vdd vss
xpfd ref fb en lim u ub d db vdd vss pfd
xpump u ub d db vdd vss pump
xpump2 u ub d db vdd vss
+ pump
.ends
"""


def test_pump_loads_add_gate_width_through_the_hierarchy():
    lines = pfd.pump_loads(TOP, NETLIST).splitlines()
    assert lines == [
        "xload0 0 dn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1",
        "cload1 dnb 0 8e-15",
        "xload2 vdd dnb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.3 nf=1",
        "xload3 0 up 0 0 sky130_fd_pr__nfet_01v8 W=3.6 L=0.15 nf=1",
        "xload4 vdd upb vdd vdd sky130_fd_pr__pfet_01v8_hvt W=2 L=0.15 nf=1",
    ]


def test_pump_loads_reject_an_unloaded_output():
    with pytest.raises(pfd.BenchError):
        pfd.pump_loads(TOP.replace(" db vdd vss", " vdd vdd vss"), NETLIST)


def test_pump_loads_reject_an_output_on_a_channel():
    with pytest.raises(pfd.BenchError):
        pfd.pump_loads(TOP, NETLIST.replace("XMa a up b", "XMa up up b"))


def test_pump_loads_reject_a_missing_pfd():
    with pytest.raises(pfd.BenchError):
        pfd.pump_loads(TOP.replace("xpfd", "* xpfd"), NETLIST)


KIT_AND2 = """.subckt sky130_fd_sc_hd__and2_1 A B VGND VNB VPB VPWR X
X0 a_59_75# A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 a_59_75# B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X2 X a_59_75# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
"""


def test_pump_loads_of_the_hold_output():
    netlist = NETLIST.replace(".subckt pfd ref fb en lim up upb dn dnb vdd vss", ".subckt pfd ref fb en lim up upb dn dnb long_n vdd vss")
    top = TOP.replace("xpfd ref fb en lim u ub d db vdd vss pfd",
                      "xpfd ref fb en lim u ub d db hold vdd vss pfd\nxgate en hold vss vss vdd vdd on sky130_fd_sc_hd__and2_1")
    lines = pfd.pump_loads(top, KIT_AND2 + netlist, pfd.OUTPUTS + (pfd.HOLD,)).splitlines()
    hold = [line.split(" ", 1)[1] for line in lines if " long_n " in line]
    assert hold == ["vdd long_n vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15 nf=1"]
    # a PFD without the hold output, or a hold that the top level leaves open, fails
    with pytest.raises(pfd.BenchError):
        pfd.pump_loads(top, KIT_AND2 + NETLIST, pfd.OUTPUTS + (pfd.HOLD,))
    with pytest.raises(pfd.BenchError):
        pfd.pump_loads(top.replace("xgate", "* xgate"), KIT_AND2 + netlist, pfd.OUTPUTS + (pfd.HOLD,))


def test_numbers_with_scale_suffixes():
    assert pfd.number("420000u") == pytest.approx(0.42)
    assert pfd.number("1e+06u") == pytest.approx(1.0)
    assert pfd.number("8f") == pytest.approx(8e-15)
    assert pfd.number("2meg") == pytest.approx(2e6)
    assert pfd.number("3m") == pytest.approx(3e-3)
    assert pfd.number("'0.29 / W'") is None


def test_pump_loads_read_kit_cells_on_an_output():
    kit = """.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
"""
    top = TOP + ".subckt extra u vss vdd\nxinv u vss vss vdd vdd y sky130_fd_sc_hd__inv_1\n.ends\n"
    top = top.replace("xpump2", "xextra u vss vdd extra\nxpump2")
    lines = pfd.pump_loads(top, kit + NETLIST).splitlines()
    assert "xload3 0 up 0 0 sky130_fd_pr__nfet_01v8 W=4.25 L=0.15 nf=1" in lines
    assert "xload4 vdd up vdd vdd sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 nf=1" in lines


# model check
FAILED_CHECK = """Checking parameters for BSIM 4.5 model x1.x6:phighvt_model.45
Fatal: Dsub = -0.0586198 is negative.
Fatal: Pclm = -0.145303 is not positive.
Warning: A2 = 1.1991 is larger than 1. A2 is set to 1 and A1 is set to 0.
Fatal error: detected during BSIM4v5.5.0 parameter checking for
"""


def test_check_errors_count_each_fatal_parameter():
    assert len(pfd.check_errors(FAILED_CHECK)) == 2
    assert pfd.check_errors("Warning: Pscbe2 = -2.5e-08 is not positive.\nchecked at 27 C\n") == []


def test_environment_outside_signoff_raises(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(pfd.BenchError):
        pfd.environment()


def test_a_short_or_garbled_table_raises(tmp_path):
    path = tmp_path / "timing.txt"
    path.write_text("0 1 0 1\n")
    with pytest.raises(pfd.BenchError):
        pfd.read_timing(path)
    # a table without the hold's column
    np.savetxt(path, np.tile(np.arange(12.0), (200, 1)))
    with pytest.raises(pfd.BenchError):
        pfd.read_timing(path)
    with pytest.raises(pfd.BenchError):
        pfd.read_timing(tmp_path / "absent.txt")
