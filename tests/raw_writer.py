# ==============================================================================
# raw_writer.py   binary ngspice raw files for the tests
# ==============================================================================
import numpy as np


def write_raw(path, name, names, columns):
    """One plot; complex if any column is, as ngspice writes an .ac or .noise run."""
    is_complex = any(np.iscomplexobj(np.asarray(column)) for column in columns)
    header = (f"Title: test\nDate: none\nPlotname: {name}\nFlags: {'complex' if is_complex else 'real'}\n"
              f"No. Variables: {len(names)}\nNo. Points: {len(columns[0])}\nVariables:\n")
    header += "".join(f"\t{index}\t{item}\tvoltage\n" for index, item in enumerate(names))
    if is_complex:
        table = np.column_stack([np.column_stack([np.real(column), np.imag(column)]) for column in columns])
    else:
        table = np.column_stack(columns)
    path.write_bytes(header.encode() + b"Binary:\n" + np.asarray(table, dtype="<f8").tobytes())
