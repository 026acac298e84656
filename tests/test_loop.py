import pytest

from model.loop import run_loop, search, worst_case

NOMINAL = {"k0": 1.4, "k1": 3.2, "rho": 1.0, "alpha": 0.56, "gain": 178.0, "ugf_t": 1.56}


@pytest.mark.parametrize("dc", [0.25, -0.5])
def test_dc_input_gives_its_mean(dc):
    bits, _ = run_loop([NOMINAL], 1024, dc=dc)
    assert bits.mean() == pytest.approx(dc, abs=0.01)


def test_worst_case_in_both_orders():
    assert worst_case([61.0, 58.5, 64.0]) == (58.5, 1)
    assert worst_case([64.0, 58.5, 61.0]) == (58.5, 1)
    assert worst_case([58.5, 61.0]) == (58.5, 0)
    assert worst_case([61.0, 58.5]) == (58.5, 1)
    with pytest.raises(ValueError):
        worst_case([])


def test_direct_path_restores_the_textbook_loop():
    # The (1 - 1/z)^2 loop with half a period of delay wants k0 near 0.98
    # with k1 = 2.05; no direct path, or one of the wrong sign, loses much.
    rows = search([0.0, 0.98, -0.98], [2.05], [1.0], [0.52, 0.56], gain=178.0, ugf_t=1.56, clocks=2**14,
                  nominal=(1.0, 0.56))
    by_k0 = {row["k0"]: row["worst_db"] for row in rows}
    assert by_k0[0.98] > 62
    assert by_k0[0.0] < by_k0[0.98] - 8
    assert by_k0[-0.98] < by_k0[0.98] - 8


def test_alpha_outside_the_period_is_refused():
    with pytest.raises(ValueError):
        run_loop([dict(NOMINAL, alpha=1.2)], 16)
