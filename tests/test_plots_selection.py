import pytest

from measure.worst_run import trimmed_inl, worst_linearity


def run_folder(parent, name, inl_values):
    folder = parent / name
    folder.mkdir()
    lines = ["code,inl_lsb,dnl_lsb"]
    for code, inl in zip((0, 63, 64, 1023), inl_values):
        lines.append(f"{code},{inl:.6f},")
    (folder / "trimmed.csv").write_text("\n".join(lines) + "\n")
    return folder


def test_largest_magnitude_counts_with_either_sign(tmp_path):
    folder = run_folder(tmp_path, "tt_sample_1", (0.0, 0.31, -0.62, 0.0))
    assert trimmed_inl(folder) == pytest.approx(0.62)


@pytest.mark.parametrize("names", [("slow_sample_1", "tt_sample_1"), ("tt_sample_1", "slow_sample_1")])
def test_worst_run_is_found_in_either_order(tmp_path, names):
    low, high = names
    run_folder(tmp_path, low, (0.0, 0.2, -0.3, 0.0))
    run_folder(tmp_path, high, (0.0, -0.7, 0.4, 0.0))
    for order in ((low, high), (high, low)):
        inl, folder = worst_linearity([tmp_path / name for name in order])
        assert folder.name == high
        assert inl == pytest.approx(0.7)


def test_missing_table_fails(tmp_path):
    run_folder(tmp_path, "tt_sample_1", (0.0, 0.2, 0.1, 0.0))
    (tmp_path / "slow_sample_1").mkdir()
    with pytest.raises(FileNotFoundError):
        worst_linearity([tmp_path / "tt_sample_1", tmp_path / "slow_sample_1"])


@pytest.mark.parametrize("text", [
    "",
    "code,inl_lsb,dnl_lsb\n",
    "code,dnl_lsb\n0,0.1\n",
    "code,inl_lsb,dnl_lsb\n0,0.000000,\n63,bad,\n",
    "code,inl_lsb,dnl_lsb\n0,0.000000,\n63,nan,\n",
    "code,inl_lsb,dnl_lsb\n0,0.000000,\n63\n",
])
def test_garbled_table_fails(tmp_path, text):
    run_folder(tmp_path, "tt_sample_1", (0.0, 0.9, 0.1, 0.0))
    folder = tmp_path / "slow_sample_1"
    folder.mkdir()
    (folder / "trimmed.csv").write_text(text)
    with pytest.raises(ValueError):
        worst_linearity([tmp_path / "tt_sample_1", folder])


def test_no_folders_fails():
    with pytest.raises(ValueError):
        worst_linearity([])
