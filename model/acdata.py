from pathlib import Path

import numpy as np

MIN_ROWS = 20


class AcDataError(ValueError):
    """An AC data file is missing, short or not as ngspice's wrdata writes it."""


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def read_ac(path, count=None, names=None, min_rows=MIN_ROWS):
    """Read complex vectors written by ngspice's wrdata after an AC sweep.

    Two layouts are accepted. With wr_singlescale a row is the frequency and then a real and an
    imaginary column for each vector; without it every vector brings its own frequency column,
    which must agree with the first. With wr_vecnames the first line names the columns. Give
    count for the number of vectors, or names for the vectors a named file must hold.
    Returns the frequency and a list of vectors, or a dict when names are given.
    """
    path = Path(path)
    if not path.is_file():
        raise AcDataError(f"{path}: no such data file")
    lines = [(number, line.split()) for number, line in
             enumerate(path.read_text(errors="replace").splitlines(), start=1) if line.strip()]
    if not lines:
        raise AcDataError(f"{path}: empty file")

    header = None
    if not _is_number(lines[0][1][0]):
        header = lines[0][1]
        lines = lines[1:]
    if not lines:
        raise AcDataError(f"{path}: a header and no rows")
    columns = len(header) if header else len(lines[0][1])

    rows = []
    for number, words in lines:
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise AcDataError(f"{path}:{number}: not a row of numbers") from None
        if len(row) != columns:
            raise AcDataError(f"{path}:{number}: {len(row)} columns, expected {columns}")
        rows.append(row)
    if len(rows) < min_rows:
        raise AcDataError(f"{path}: {len(rows)} rows, expected at least {min_rows}")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise AcDataError(f"{path}: a value is not finite")

    # LAYOUT
    if count is None and header is None:
        raise AcDataError(f"{path}: no header, so the number of vectors must be given")
    if count is None:
        count = (columns - 1) // 2
    if columns == 1 + 2 * count:
        scales = [0]
        real = 1 + 2 * np.arange(count)
    elif columns == 3 * count:
        scales = list(3 * np.arange(count))
        real = 1 + 3 * np.arange(count)
    else:
        raise AcDataError(f"{path}: {columns} columns do not hold {count} complex vectors")
    frequency = table[:, 0]
    for scale in scales[1:]:
        if not np.array_equal(table[:, scale], frequency):
            raise AcDataError(f"{path}: the frequency columns differ between vectors")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise AcDataError(f"{path}: frequency is not positive and increasing")
    vectors = [table[:, k] + 1j * table[:, k + 1] for k in real]

    if names is None:
        return frequency, vectors
    if header is None:
        raise AcDataError(f"{path}: no header naming the vectors")
    found = [header[k] for k in real]
    if any(header[k] != header[k + 1] for k in real) or any(header[k] != header[0] for k in scales):
        raise AcDataError(f"{path}: header is not a frequency column and a pair of columns for each vector")
    missing = [name for name in names if name not in found]
    if missing:
        raise AcDataError(f"{path}: missing vectors {', '.join(missing)}")
    return frequency, dict(zip(found, vectors))


def same_sweep(frequency, other, where):
    if frequency.shape != other.shape or not np.allclose(frequency, other, rtol=1e-6, atol=0):
        raise AcDataError(f"{where}: frequencies differ from the victim's run")
