import pytest

from benches import model_tone


def test_unknown_record_fails_before_the_model_runs(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="no tone record 'tone_fast'"):
        model_tone.main("tone_fast")
    assert list(tmp_path.iterdir()) == []


def test_missing_folder_setting_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        model_tone.main("tone_slow")
