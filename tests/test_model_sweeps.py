from model import sweeps, worst
from model.params import LoopParams, save_params
from model.trim import lock_point


def write_run(folder, gain=1.0):
    params = LoopParams.typical()
    params = params.replace(kd_fc_per_ps=params.kd_fc_per_ps * gain)
    point = lock_point(params)
    case = {"source": "acquisition 1", "temp": params.temp, "band": point.band, "tail": point.tail,
            "trim": point.trim, "amp_code": point.amp_code, "count_error": point.count_error, "vtune": point.vtune}
    for corner in sweeps.CORNERS:
        (folder / corner).mkdir(parents=True, exist_ok=True)
        save_params(params.replace(corner=corner), folder / corner / "params.json")
        worst.save_cases([case, dict(case, temp=125.0, source="ramp 1")], folder / corner / "lock_cases.json")
    return params, [case]


def test_gain_scale_recentres_a_loop_that_is_too_fast(tmp_path):
    params, cases = write_run(tmp_path, gain=1.0)
    rows = sweeps.gain_rows([(params, cases)])
    nominal = max(rows, key=lambda row: row[4])[0]
    fast, _ = write_run(tmp_path / "fast", gain=1.25)
    rows = sweeps.gain_rows([(fast, cases)])
    scale = max(rows, key=lambda row: row[4])[0]
    # bandwidth follows the gain roughly in proportion, so the best scale falls by about 1 / 1.25
    assert 0.70 < scale / nominal < 0.90
    middle = [row for row in rows if row[0] == scale][0]
    assert 4.0e6 < middle[1] < 5.0e6


def test_sweeps_read_the_bench_run_and_fail_without_it(tmp_path, capsys):
    write_run(tmp_path)
    assert sweeps.main(["gain", "--run", str(tmp_path)]) in (0, 1)
    assert "corner points from" in capsys.readouterr().out
    assert sweeps.main(["gain", "--run", str(tmp_path / "missing")]) == 1
    assert "cannot run" in capsys.readouterr().out
    (tmp_path / "ff" / "lock_cases.json").write_text("[")
    assert sweeps.main(["gain", "--run", str(tmp_path)]) == 1
    assert "gain cannot run" in capsys.readouterr().out
