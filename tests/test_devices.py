from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from gewatch import devices, rules
from gewatch.devices import Corner, DeviceError, Size

CASES = Path(__file__).parent / "cases" / "devices"
FAKE = CASES / "fake_ngspice.py"

REFUSED_SIZE = Size("pfet_01v8_hvt", 0.42, 0.5)
SHORTER_SIZE = Size("pfet_01v8_hvt", 0.42, 0.35)
TT = Corner("tt", 25.0)
SS = Corner("ss", 100.0)


# NGSPICE RUNS

@pytest.fixture(scope="module")
def emitted():
    return devices.emitted_sizes()


@pytest.fixture(scope="module")
def runs(emitted):
    """Three surveys at once: the emitted sizes, the planted refusal alone at ss, and it at tt."""
    with ThreadPoolExecutor(3) as pool:
        emitted_run = pool.submit(devices.survey, emitted + [SHORTER_SIZE], devices.corners(["tt", "ss"]))
        refused_run = pool.submit(devices.survey, [REFUSED_SIZE], [SS], label="planted")
        typical_run = pool.submit(devices.survey, [REFUSED_SIZE], [TT], label="planted")
        return emitted_run.result(), refused_run.result()[SS][0], typical_run.result()[TT][0]


def test_generator_emits_devices(emitted):
    assert emitted
    assert {size.model for size in emitted} <= set(devices.MODELS)


def test_emitted_sizes_simulate_at_every_corner(runs, emitted):
    found = runs[0]
    assert [corner.process for corner in found] == ["tt", "ss", "ss"]
    refused = [outcome.line() for outcomes in found.values() for outcome in outcomes if not outcome.accepted]
    assert not refused, "\n".join(refused)
    for outcomes in found.values():
        assert [outcome.size for outcome in outcomes] == devices.unique_sizes(emitted + [SHORTER_SIZE])
        assert all(abs(outcome.current) > 1e-9 for outcome in outcomes)


def test_emitted_sizes_are_not_in_the_rule_table(emitted):
    listed = [str(size) for size in emitted if rules.refused_anywhere(size.model, size.w, size.l)]
    assert not listed, listed


def test_planted_size_is_refused_at_ss(runs):
    outcome = runs[1]
    assert outcome.size == REFUSED_SIZE and not outcome.accepted
    assert "Pclm" in outcome.message and "Dsub" in outcome.message


def test_planted_size_is_accepted_at_tt_and_shorter_at_ss(runs):
    assert runs[2].accepted and runs[2].size == REFUSED_SIZE
    shorter = [outcome for corner, outcomes in runs[0].items() for outcome in outcomes
               if corner.process == "ss" and outcome.size == SHORTER_SIZE]
    assert len(shorter) == 2 and all(outcome.accepted for outcome in shorter)


# MISSING TOOL AND FILES

def test_missing_model_file_fails(tmp_path):
    with pytest.raises(DeviceError, match="missing"):
        devices.operating_points([SHORTER_SIZE], "tt", models=tmp_path / "sky130.lib.spice", build=tmp_path)


def test_kit_root_without_models_fails(tmp_path):
    with pytest.raises(DeviceError, match="sky130.lib.spice"):
        devices.operating_points([SHORTER_SIZE], "tt", root=tmp_path, build=tmp_path)


def test_missing_ngspice_fails(tmp_path):
    with pytest.raises(DeviceError, match="cannot start ngspice"):
        devices.operating_points([SHORTER_SIZE], "tt", ngspice=str(tmp_path / "ngspice"), build=tmp_path)


def test_model_library_with_missing_include_fails(tmp_path):
    with pytest.raises(DeviceError, match="Could not find include file"):
        devices.operating_points([SHORTER_SIZE], "tt", models=CASES / "broken.lib.spice", build=tmp_path)


def test_model_library_without_the_corner_fails(tmp_path):
    with pytest.raises(DeviceError, match="section definition ff not found"):
        devices.operating_points([SHORTER_SIZE], "ff", models=CASES / "stub.lib.spice", build=tmp_path)


def test_unknown_model_and_corner_fail(tmp_path):
    with pytest.raises(DeviceError, match="nfet_g5v0d10v5"):
        devices.operating_points([("nfet_g5v0d10v5", 1.0, 0.5)], "tt", build=tmp_path)
    with pytest.raises(DeviceError, match="nokit"):
        devices.corners(["nokit"])
    with pytest.raises(DeviceError, match="nokit"):
        devices.operating_points([SHORTER_SIZE], "nokit", build=tmp_path)


# ATTRIBUTION

def test_each_refusal_is_attributed_to_its_size(tmp_path):
    sizes = [Size("nfet_01v8", 0.42, 0.15), Size("pfet_01v8_hvt", 0.42, 0.5), Size("pfet_01v8_hvt", 0.42, 0.35),
             Size("pfet_01v8", 0.777, 0.15), Size("pfet_01v8_hvt", 0.42, 0.6), Size("pfet_01v8_hvt", 0.42, 0.8)]
    outcomes = devices.operating_points(sizes, "ss", 100, models=CASES / "stub.lib.spice", ngspice=str(FAKE),
                                        build=tmp_path, jobs=2)
    verdicts = {outcome.size: outcome for outcome in outcomes}
    assert [outcome.size for outcome in outcomes] == sizes
    assert [size for size in sizes if not verdicts[size].accepted] == [sizes[1], sizes[3], sizes[4]]
    assert "Pclm" in verdicts[sizes[1]].message and "Pclm" in verdicts[sizes[4]].message
    assert "gmin stepping failed" in verdicts[sizes[3]].message
    assert verdicts[sizes[2]].current == pytest.approx(-1e-4 * 0.42 / 0.35, rel=1e-4)


def test_size_refused_only_among_others_fails(tmp_path):
    sizes = [Size("nfet_01v8", 0.888, 0.15), Size("nfet_01v8", 0.42, 0.15)]
    with pytest.raises(DeviceError, match="refused among others and accepted alone"):
        devices.operating_points(sizes, "tt", models=CASES / "stub.lib.spice", ngspice=str(FAKE), build=tmp_path)


def test_hung_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(devices, "GUARD_SECONDS", 0.5)
    with pytest.raises(DeviceError, match="did not finish"):
        devices.operating_points([SHORTER_SIZE], "tt", models=CASES / "stub.lib.spice",
                                 ngspice=str(CASES / "hung_ngspice.py"), build=tmp_path)


@pytest.mark.parametrize("count", [devices.PRINT_GROUP, devices.PRINT_GROUP + 1])
def test_every_current_is_printed(tmp_path, count):
    sizes = [Size("nfet_01v8", round(0.42 + 0.005 * step, 3), 0.15) for step in range(count)]
    text = devices.deck(sizes, TT, CASES / "stub.lib.spice")
    assert len([line for line in text.splitlines() if line.startswith("print ")]) == 1 + (count > devices.PRINT_GROUP)
    outcomes = devices.operating_points(sizes, "tt", models=CASES / "stub.lib.spice", ngspice=str(FAKE), build=tmp_path)
    assert all(outcome.accepted for outcome in outcomes)
    assert outcomes[-1].current == pytest.approx(-1e-4 * sizes[-1].w / 0.15, rel=1e-4)


def test_duplicate_sizes_are_simulated_once(tmp_path):
    outcomes = devices.operating_points([("nfet_01v8", 0.42, 0.15), ("sky130_fd_pr__nfet_01v8", 0.42, 0.15)], "tt",
                                        models=CASES / "stub.lib.spice", ngspice=str(FAKE), build=tmp_path)
    assert len(outcomes) == 1 and outcomes[0].accepted
    assert len(list((tmp_path / "tt").glob("*.spice"))) == 1


# LOG PARSER

def test_parser_reads_an_accepted_log():
    run = devices.parse((CASES / "accepted.txt").read_text(), 2)
    assert devices.complete(run, 2)
    assert run.currents == {1: pytest.approx(-1.84892e-04), 2: pytest.approx(-7.60899e-05)}


def test_parser_names_the_refused_device():
    run = devices.parse((CASES / "refused.txt").read_text(), 3)
    assert not devices.complete(run, 3)
    assert list(run.refused) == [3]
    assert run.refused[3] == "fatal BSIM4 parameter error: Dsub = -0.0586198 is negative; Pclm = -0.145303 is not positive"


@pytest.mark.parametrize("case, message", [
    ("garbled.txt", "no number"),
    ("no_start_up.txt", "start-up file"),
    ("truncated.txt", "stopped early"),
    ("nomodcheck.txt", "ng_nomodcheck"),
    ("missing_current.txt", "1 currents for 2 sizes"),
    ("unknown_device.txt", "xsize7"),
])
def test_parser_rejects_a_bad_log(case, message):
    with pytest.raises(DeviceError, match=message):
        devices.parse((CASES / case).read_text(), 2)


def test_parser_rejects_an_empty_log():
    with pytest.raises(DeviceError):
        devices.parse("", 1)


# RULE TABLE

def test_refused_table_has_bounded_ranges():
    assert rules.REFUSED
    for entry in rules.REFUSED:
        assert entry.model in devices.MODELS and entry.process in devices.PROCESSES
        assert 0 < entry.w and 0 < entry.l_min <= entry.l_max


@pytest.mark.parametrize("entry", rules.REFUSED, ids=lambda entry: f"{entry.process}-{entry.model}-{entry.w}")
def test_refusal_borders(entry):
    def pick(w, l, process=entry.process):
        return rules.refusal(entry.model, w, l, process)

    assert pick(entry.w, entry.l_min) == entry
    assert pick(entry.w, entry.l_max) == entry
    assert pick(entry.w, (entry.l_min + entry.l_max) / 2) == entry
    assert pick(entry.w, entry.l_min - 0.001) is None
    assert pick(entry.w, entry.l_max + 0.001) is None
    assert pick(entry.w + 0.001, entry.l_min) != entry
    assert pick(entry.w - 0.001, entry.l_min) != entry
    assert pick(entry.w, entry.l_min, "tt") is None
    assert rules.refused_anywhere(entry.model, entry.w, entry.l_min)
    assert not rules.refused_anywhere(entry.model, entry.w, entry.l_max + 0.001)


def test_refusal_of_the_reported_size():
    assert rules.refusal("pfet_01v8_hvt", 0.42, 0.5, "ss") is not None
    assert rules.refusal("pfet_01v8_hvt", 0.42, 0.35, "ss") is None
    assert rules.refusal("pfet_01v8_hvt", 0.42, 0.5, "tt") is None
    assert rules.refusal("nfet_01v8", 0.42, 0.5, "ss") is None
