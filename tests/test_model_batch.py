import numpy as np
import pytest

from model import batch, search


def random_dies(rng, count, spread=4.0):
    return {
        "i_ref": 64 + rng.normal(0, 1, count),
        "i_temp": 64 + rng.normal(0, spread, count),
        "i_unary": 64 + rng.normal(0, spread, (count, 15)),
        "sink": rng.uniform(0.6, 1.45, (count, 16, 3)) * [1, 2, 4],
        "source": rng.uniform(0.6, 1.45, (count, 16, 3)) * [1, 2, 4],
        "trip": rng.normal(0, 0.5, count),
    }


def one_by_one(d, k, noise=None):
    values = iter(noise[k]) if noise is not None else None
    return search.calibrate(
        d["i_ref"][k], d["i_temp"][k], search.Caldac(d["sink"][k, 15], d["source"][k, 15]),
        list(d["i_unary"][k]), [search.Caldac(d["sink"][k, j], d["source"][k, j]) for j in range(15)],
        d["trip"][k], noise=(lambda: next(values)) if values is not None else None)


@pytest.mark.parametrize("with_noise", [False, True])
def test_batch_search_equals_the_search_compare_for_compare(with_noise):
    rng = np.random.default_rng(11)
    count = 2000
    d = random_dies(rng, count)
    noise = rng.normal(0, 0.05, (count, 64)) if with_noise else None
    result = batch.calibrate(d["i_ref"], d["i_temp"], d["sink"][:, 15], d["source"][:, 15],
                             d["i_unary"], d["sink"][:, :15], d["source"][:, :15], d["trip"], noise)
    # the draws reach both range ends, so the flags are exercised too
    assert 0.01 < result.range_flags.mean() < 0.5
    for k in range(count):
        single = one_by_one(d, k, noise)
        assert result.codes[k].tolist() == single.codes
        assert result.range_flags[k].tolist() == single.range_flags
        assert result.differences[k].tolist() == [compare[2] for compare in single.decisions]
        assert result.outs[k].tolist() == [compare[3] for compare in single.decisions]


def test_caldac_current_equals_the_search_caldac_at_every_code():
    rng = np.random.default_rng(12)
    sink = rng.uniform(0.8, 1.2, (5, 3)) * [1, 2, 4]
    source = rng.uniform(0.8, 1.2, (5, 3)) * [1, 2, 4]
    for code in range(-7, 8):
        got = batch.caldac_current(sink, source, np.full(5, code))
        want = [search.Caldac(sink[k], source[k]).current(code) for k in range(5)]
        assert got.tolist() == want


def test_batch_search_refuses_wrong_shapes():
    d = random_dies(np.random.default_rng(13), 3)
    with pytest.raises(ValueError):
        batch.calibrate(d["i_ref"], d["i_temp"], d["sink"][:, 15], d["source"][:, 15],
                        d["i_unary"][:, :14], d["sink"][:, :15], d["source"][:, :15], d["trip"])
    with pytest.raises(ValueError):
        batch.calibrate(d["i_ref"], d["i_temp"], d["sink"][:, 15], d["source"][:, 15],
                        d["i_unary"], d["sink"][:, :15], d["source"][:, :15], d["trip"],
                        np.zeros((3, 63)))
