import pytest

from eccap.devices import accheck

FF = 1e-15


@pytest.mark.parametrize("saved, good", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_relative_bound_just_inside_and_just_past(saved, good):
    assert accheck.compare(saved * FF, 1.0 * FF, accheck.TOLERANCE, "cgg", 0.05 * FF)[1] is good


@pytest.mark.parametrize("saved, good", [(0.02049, True), (0.02051, False)])
def test_small_term_is_judged_against_the_floor(saved, good):
    # AC 0.02 fF lies below the floor of 5 % of a 1 fF Cgg, so 1 % of 0.05 fF is allowed
    assert accheck.compare(saved * FF, 0.02 * FF, accheck.TOLERANCE, "cgd", 0.05 * FF)[1] is good


def test_swapped_terminal_fails():
    # cgs and cgd of nfet_01v8 at the forward check bias, tt, swapped
    assert accheck.compare(-0.1962 * FF, -0.6267 * FF, accheck.TOLERANCE, "cgs", 0.05 * FF)[1] is False
    assert accheck.compare(-0.6267 * FF, -0.1962 * FF, accheck.TOLERANCE, "cgd", 0.05 * FF)[1] is False


def test_check_points_lie_on_each_grid():
    from eccap.devices import sweep
    for name, flavour in sweep.FLAVOURS.items():
        point = flavour.check
        assert point.w in flavour.widths and point.l in flavour.lengths, name
        for vgs, vds, vbs in point.biases():
            assert vbs in [round(level, 6) for level in flavour.levels()], name
            start = flavour.start(vbs)
            for value in (vgs, vds):
                steps = (value - start) / flavour.step
                # a grid point with a neighbour each side, for the central difference
                assert abs(steps - round(steps)) < 1e-6 and 1 <= round(steps) <= flavour.window() - 2, name
