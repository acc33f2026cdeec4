# ---------------------------------------------------------------------------
# test_tech.py  kit lookup under PDK_ROOT
# ---------------------------------------------------------------------------
import pytest

from vinebridge import tech


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(FileNotFoundError, match="PDK_ROOT is not set"):
        tech.pdk_root()


def test_empty_pdk_root_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(FileNotFoundError, match="PDK_ROOT is not set"):
        tech.pdk_root()


def test_folder_without_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(FileNotFoundError, match=f"PDK_ROOT=.*no {tech.KIT}"):
        tech.pdk_root()


def test_wrong_kit_fails(tmp_path, monkeypatch):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(FileNotFoundError, match=f"PDK_ROOT=.*no {tech.KIT}"):
        tech.pdk_root()


def test_kit_name_on_a_file_fails(tmp_path, monkeypatch):
    (tmp_path / tech.KIT).write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(FileNotFoundError, match=f"PDK_ROOT=.*no {tech.KIT}"):
        tech.pdk_root()


def test_kit_is_found(tmp_path, monkeypatch):
    (tmp_path / tech.KIT).mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert tech.pdk_root() == tmp_path / tech.KIT


def test_kit_environment_selects_the_kit(tmp_path, monkeypatch):
    (tmp_path / tech.KIT).mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "nokit")
    environment = tech.kit_environment()
    assert environment["PDK"] == tech.KIT
    assert environment["PDK_ROOT"] == str(tmp_path)


def test_kit_environment_fails_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(FileNotFoundError, match="PDK_ROOT"):
        tech.kit_environment()
