"""The linearity run with the largest trimmed end-point INL."""

import csv
import math
from pathlib import Path


def trimmed_inl(folder):
    """Largest |inl_lsb| in the trimmed.csv of one linearity run folder."""
    path = Path(folder) / "trimmed.csv"
    if not path.is_file():
        raise FileNotFoundError(f"no trimmed table {path}")

    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or "code" not in reader.fieldnames or "inl_lsb" not in reader.fieldnames:
            raise ValueError(f"{path}: header {reader.fieldnames} lacks code and inl_lsb")
        values = []
        for number, row in enumerate(reader, start=2):
            try:
                int(row["code"])
                value = float(row["inl_lsb"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}:{number}: no code and INL in {row}") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: INL is NaN or inf")
            values.append(abs(value))

    if not values:
        raise ValueError(f"{path}: no codes")
    return max(values)


def worst_linearity(folders):
    """(inl_lsb, folder) of the run with the largest trimmed INL; every folder must read."""
    folders = sorted(Path(folder) for folder in folders)
    if not folders:
        raise ValueError("no linearity run folders")
    results = [(trimmed_inl(folder), folder) for folder in folders]
    return max(results, key=lambda result: result[0])
