import pytest

from model import release
from model.params import ParameterError


def record(corner, gm=0.02, sys_ua=10.0, sigma_ua=20.0, tail_ua=400.0, sink_ua=200.0):
    p = {
        "tia_main": {"level_per_vt_xmp1": -0.8},
        "tia_aux": {"level_per_vt_xmp1": -0.7, "rf_ohm": 2500.0},
        "gm_aux": {"gm_s": gm},
        "servo": {"gm_a_s": 2e-3, "gm_b_s": 2e-3, "gm_t_s": 4e-3, "gm_sink_s": 2e-3, "gm_f_s": 1e-3,
                  "gm_fb_s": 1e-3, "rt_ohm": 250.0, "rs_ohm": 500.0, "i_tail_ua": tail_ua, "i_sink_ua": sink_ua},
    }
    return {"corner": corner, "parameters": p, "errors": {"servo_sys_a": sys_ua * 1e-6, "servo_sigma_a": sigma_ua * 1e-6}}


# KNOWN ANSWERS

def test_sensitivities_by_hand():
    s = release.sensitivities(record("typ")["parameters"])
    assert s["inref"] == pytest.approx(0.02)
    assert s["gpi"] == pytest.approx(0.01)
    assert s["gp"] == pytest.approx(0.016)
    assert s["pg"] == pytest.approx(0.7 / 2500)
    assert s["vint"] == pytest.approx(1e-3)
    assert s["prefl"] == pytest.approx(4e-3 / 2)
    assert s["nrefl"] == pytest.approx(2e-3 / 2)


def test_band_is_two_percent_of_the_smaller_skewed_branch():
    # sink side 200 + 10 - 60 = 150 uA, tail side 400 - 200 - 10 - 60 = 130 uA
    band, smallest = release.band(record("slow")["parameters"], record("slow")["errors"])
    assert smallest == pytest.approx(130e-6)
    assert band == pytest.approx(2.6e-6)


def test_shares_split_the_band_equally_at_the_largest_sensitivity():
    records = {"typ": record("typ"), "slow": record("slow", gm=0.015), "fast": record("fast", gm=0.025)}
    band, _, sens, shares = release.budget(records)
    assert sens["inref"] == pytest.approx(0.025)
    parts = [sens[key] * shares[key] for key, _ in release.NODES]
    assert sum(parts) == pytest.approx(band)


def test_a_branch_off_at_the_skew_is_an_error():
    with pytest.raises(ParameterError, match="steered branch is off"):
        release.band(record("slow", sigma_ua=80.0)["parameters"], record("slow", sigma_ua=80.0)["errors"])


def test_a_record_of_another_corner_fails(tmp_path):
    import json
    paths = []
    for corner in ("typ", "fast", "fast"):
        path = tmp_path / f"{len(paths)}.json"
        path.write_text(json.dumps(record(corner)))
        paths.append(str(path))
    assert release.main([*paths, "--out", str(tmp_path / "out.inc")]) == 1
    assert not (tmp_path / "out.inc").exists()
