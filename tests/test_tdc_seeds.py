import pytest

from benches import tdc_seeds


def test_the_seed_bisection_reads_each_code_once_for_both_roundings(monkeypatch):
    ratios = (40, 32, 27, 23, 20.5, 17.8, 16, 14.7)
    runs = []

    def rings(folder, netlist, window, trim=4):
        runs.append(trim)
        return 100e-12, 100e-12 - 100e-12 / ratios[trim], 100e-12 / ratios[trim]

    monkeypatch.setattr(tdc_seeds, "rings", rings)
    chosen = tdc_seeds.bisect(None, None, None, {4: ratios[4]})
    # rounded up, the reading keeps code 4 (20.5 above 20); rounded down it falls to code 3
    assert [code for code, _ in chosen] == [4, 3]
    assert [ratio for _, ratio in chosen] == pytest.approx([20.5, 23])
    assert sorted(runs) == sorted(set(runs)) and 4 not in runs
