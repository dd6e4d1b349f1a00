"""Logical effort: chain delay, stage count and polarity"""

import math

import pytest

from argsizer.effort import EffortError, best_stage_count, chain_delay, parity_boundary

# Parasitic delays of logical effort, in units of tau
NAND2_PARASITIC, NAND3_PARASITIC, INVERTER_PARASITIC = 2.0, 3.0, 1.0


def test_chain_delay_by_hand():
    # Three inverters carrying an effort of 64 take 4 each plus 1 each
    delay = chain_delay(64, 3, fixed_stages=0, inverter_parasitic=INVERTER_PARASITIC)
    print(f"effort 64 over 3 inverters: {delay:.4f} tau, by hand 15")
    assert delay == pytest.approx(15.0, rel=1e-12)


def test_chain_delay_counts_the_fixed_gate_once():
    delay = chain_delay(16, 2, fixed_stages=1, fixed_parasitic=NAND2_PARASITIC, inverter_parasitic=INVERTER_PARASITIC)
    print(f"effort 16 over a NAND2 and an inverter: {delay:.4f} tau, by hand 11")
    assert delay == pytest.approx(2 * 4 + 2 + 1, rel=1e-12)


@pytest.mark.parametrize("stages", [2, 4])
def test_count_just_below_and_just_above_a_boundary(stages):
    boundary = parity_boundary(stages, fixed_stages=1, fixed_parasitic=NAND2_PARASITIC,
                               inverter_parasitic=INVERTER_PARASITIC)
    below, _ = best_stage_count(boundary * 0.99, inverting=False, fixed_parasitic=NAND2_PARASITIC)
    above, _ = best_stage_count(boundary * 1.01, inverting=False, fixed_parasitic=NAND2_PARASITIC)
    print(f"{stages} against {stages + 2} stages: boundary at effort {boundary:.2f}, "
          f"{below} stages below it, {above} above it")
    assert (below, above) == (stages, stages + 2)


def test_boundary_is_where_both_counts_are_equally_fast():
    boundary = parity_boundary(2, fixed_stages=1, fixed_parasitic=NAND2_PARASITIC)
    two = chain_delay(boundary, 2, 1, NAND2_PARASITIC)
    four = chain_delay(boundary, 4, 1, NAND2_PARASITIC)
    print(f"at effort {boundary:.3f}: 2 stages {two:.6f} tau, 4 stages {four:.6f} tau")
    assert two == pytest.approx(four, rel=1e-9)
    assert best_stage_count(boundary, inverting=False, fixed_parasitic=NAND2_PARASITIC)[0] == 2


def test_plain_rounding_would_invert_the_word_line():
    # The design review's case: a NAND3 input of 3.3 fF into a 39 fF final
    # stage, which itself inverts, so the gates before it must invert
    effort = 5 / 3 * 39 / 3.3
    rounded = round(math.log(effort, 4))
    stages, _ = best_stage_count(effort, inverting=True, fixed_parasitic=NAND3_PARASITIC)
    print(f"effort {effort:.2f}: log4 rounds to {rounded} stages, the chain takes {stages}")
    assert rounded % 2 == 0
    assert stages % 2 == 1


@pytest.mark.parametrize("inverting", [True, False])
def test_count_is_the_fastest_of_its_parity(inverting):
    effort = 300.0
    stages, delay = best_stage_count(effort, inverting, fixed_parasitic=NAND2_PARASITIC)
    others = [chain_delay(effort, count, 1, NAND2_PARASITIC) for count in range(1, 12)
              if (count % 2 == 1) == inverting]
    print(f"effort {effort}, inverting {inverting}: {stages} stages, {delay:.3f} tau")
    assert stages % 2 == (1 if inverting else 0)
    assert delay == pytest.approx(min(others), rel=1e-12)


@pytest.mark.parametrize("effort", [0.0, -4.0])
def test_effort_of_zero_or_less_fails(effort):
    with pytest.raises(EffortError, match="path effort must be positive"):
        best_stage_count(effort, inverting=False)
    with pytest.raises(EffortError, match="path effort must be positive"):
        chain_delay(effort, 2)


def test_chain_without_a_fixed_gate_fails():
    with pytest.raises(EffortError, match="at least one fixed gate"):
        best_stage_count(10.0, inverting=False, fixed_stages=0)


def test_fewer_stages_than_fixed_gates_fails():
    with pytest.raises(EffortError, match="cannot hold"):
        chain_delay(10.0, 1, fixed_stages=2)
