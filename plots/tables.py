# ------------------------------------------------------------------
# tables.py  CSV reading and file writing shared by the plots
# ------------------------------------------------------------------
import csv
import math
import os
import re
import tempfile

# Matplotlib writes a font cache on first use; without MPLCONFIGDIR it
# would go to the home folder, so a temporary folder is used instead.
os.environ.setdefault("MPLCONFIGDIR", os.path.join(tempfile.gettempdir(), "hedrift-matplotlib"))

# decimal numbers only, as hedrift reads them: float() would also take
# 1_000, " 1.5", nan and inf
DECIMAL = re.compile(r"[+-]?((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)([eE][+-]?[0-9]+)?")


class Garbled(Exception):
    pass


class Missing(Exception):
    pass


# Rows of a CSV file as dicts, the numeric columns as floats and the
# line number under "line"; check(row, where) may refuse a row
def read_table(path, columns, numeric, check=None):
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise Garbled(f"{path}: cannot open ({error.strerror})")
    rows = []
    with handle:
        reader = csv.reader(handle, strict=True)
        try:
            header = next(reader, None)
            if header is None:
                raise Garbled(f"{path}: empty file")
            missing = [column for column in columns if column not in header]
            if missing:
                raise Garbled(f"{path}: missing columns {', '.join(missing)}")
            if len(set(header)) != len(header):
                raise Garbled(f"{path}: a column is repeated in the header")
            for fields in reader:
                line = reader.line_num
                if len(fields) != len(header):
                    raise Garbled(f"{path} line {line}: {len(fields)} fields, the header has {len(header)}")
                row = dict(zip(header, fields))
                for column in numeric:
                    if not DECIMAL.fullmatch(row[column]):
                        raise Garbled(f"{path} line {line}: {column} '{row[column]}' is not a decimal number")
                    value = float(row[column])
                    if not math.isfinite(value):
                        raise Garbled(f"{path} line {line}: {column} '{row[column]}' is not finite")
                    row[column] = value
                if check is not None:
                    check(row, f"{path} line {line}")
                row["line"] = line
                rows.append(row)
        except csv.Error as error:
            raise Garbled(f"{path} line {reader.line_num}: {error}")
    if not rows:
        raise Garbled(f"{path}: no rows")
    return rows


# Written to a temporary name and renamed, so that a run ended part way
# leaves the old file or none
def replace_file(path, write):
    temporary = os.path.join(os.path.dirname(path) or ".", f".{os.path.basename(path)}.{os.getpid()}.tmp")
    try:
        write(temporary)
        os.replace(temporary, path)
    finally:
        if os.path.exists(temporary):
            os.remove(temporary)
