import shutil
import tomllib

import pytest

import test_benches
from conftest import ROOT


class StandinError(ValueError):
    pass


def configured_benches(signoff_dir):
    """Bench name -> configuration file, over every signoff/*.toml."""
    files = sorted(signoff_dir.glob("*.toml"))
    if not files:
        raise StandinError(f"no configuration in {signoff_dir}")
    benches = {}
    for path in files:
        try:
            config = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as e:
            raise StandinError(f"{path.name}: garbled configuration: {e}") from None
        for bench in config.get("bench", []):
            if "name" not in bench:
                raise StandinError(f"{path.name}: a [[bench]] has no name")
            benches.setdefault(bench["name"], path.name)
    if not benches:
        raise StandinError(f"no [[bench]] in {signoff_dir}: nothing to judge")
    return benches


def standin_benches(module):
    """Benches that a test of the module runs, from its parametrize marks on 'bench'."""
    found = set()
    for name in dir(module):
        test = getattr(module, name)
        if not name.startswith("test_") or not callable(test):
            continue
        for mark in getattr(test, "pytestmark", []):
            if mark.name == "parametrize" and mark.args[0] == "bench":
                found.update(mark.args[1])
    return found


def without_standin(signoff_dir, module=test_benches):
    covered = standin_benches(module)
    return sorted(name for name in configured_benches(signoff_dir) if name not in covered)


def test_every_bench_has_a_standin():
    assert without_standin(ROOT / "signoff") == []


def test_added_bench_without_standin_fails(tmp_path):
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")
    config = tmp_path / "signoff" / "butterfly_sky130.toml"
    config.write_text(config.read_text() + '\n[[bench]]\nname = "nobench_dc"\ndeck = "benches/nobench_dc.sp"\n')
    assert without_standin(tmp_path / "signoff") == ["nobench_dc"]


def test_garbled_configuration_fails(tmp_path):
    (tmp_path / "broken.toml").write_text('[[bench]]\nname = "nmirror_dc\n')
    with pytest.raises(StandinError, match="garbled"):
        configured_benches(tmp_path)


def test_no_configuration_fails(tmp_path):
    with pytest.raises(StandinError, match="no configuration"):
        configured_benches(tmp_path)


def test_configuration_without_benches_fails(tmp_path):
    (tmp_path / "empty.toml").write_text('kind = "analog"\n')
    with pytest.raises(StandinError, match="nothing to judge"):
        configured_benches(tmp_path)


def test_standin_dropped_from_the_tests_fails():
    @pytest.mark.parametrize("bench", ["nmirror_dc"])
    def test_only_one(bench):
        pass

    module = type("Module", (), {"test_only_one": staticmethod(test_only_one)})
    assert without_standin(ROOT / "signoff", module) == ["nmirror_step", "pmirror_dc", "pmirror_step"]
