"""What the blocks' command benches share: the run folder, ngspice's start-up file, a deck's run
and the tables that ngspice writes."""

import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

NGSPICE_ERROR = re.compile(r"^\s*error\b|aborted|interrupted|timestep too small|doanalyses", re.IGNORECASE)


# Control lines that let wrdata write tables that read_table reads
TABLE_SETTINGS = "set numdgt=12\nset wr_singlescale\nset wr_vecnames"


class BenchError(RuntimeError):
    pass


class BenchRun:
    """One invocation of a block's bench: the corner's header and netlist from signoff, and the
    run folder."""

    def __init__(self, root: Path, block: str, bench: str):
        self.header = signoff_file("SIGNOFF_HEADER")
        self.netlist = signoff_file("SIGNOFF_NETLIST")
        self.folder = run_folder(root, block, bench)

    def table(self, name: str, names) -> dict:
        return table_in(self.folder, name, names)


def signoff_file(variable: str) -> Path:
    """The file that one of signoff's variables names, such as SIGNOFF_NETLIST."""
    value = os.environ.get(variable)
    if not value:
        raise BenchError(f"{variable} is not set")
    path = Path(value).resolve()
    if not path.is_file():
        raise BenchError(f"{variable} names no file: {value}")
    return path


def signoff_number(variable: str, unset: str = "") -> float:
    """The finite number that one of signoff's variables holds; unset is added to the message
    when it is not set."""
    text = os.environ.get(variable)
    if text is None or not text.strip():
        raise BenchError(f"{variable} is not set{unset}")
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{variable} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"{variable} is {text}")
    return value


def run_folder(root: Path, block: str, bench: str) -> Path:
    """signoff's run folder, or a fresh one under build/BLOCK when the bench runs by hand, with
    ngspice's start-up file in it."""
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on the path")
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
    else:
        (Path(root) / "build" / block).mkdir(parents=True, exist_ok=True)
        folder = Path(tempfile.mkdtemp(prefix=f"{bench}_", dir=Path(root) / "build" / block))
    write_spiceinit(folder)
    return folder


def write_spiceinit(folder: Path):
    # signoff's own .spiceinit stays in its spice folder, so a command loads the kit's OSDI models itself
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set")
    models = sorted((Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    if not models:
        raise BenchError("no OSDI models under $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {model}" for model in models]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(folder: Path, name: str, deck: str) -> str:
    """Writes NAME.sp in the folder and runs it; the log's text, once ngspice reported no error."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if NGSPICE_ERROR.search(line)]
    if run.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {run.returncode}"
        raise BenchError(f"ngspice failed in {log}: {detail}")
    return text


def read_table(text: str, names) -> dict:
    """Columns of a wrdata table with a header of vector names; each named column must be there, whole."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise BenchError("the table has no rows")
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise BenchError(f"the table has no column {', '.join(missing)}; its header is {' '.join(header)!r}")
    rows = []
    for number, row in enumerate(lines[1:], start=1):
        if len(row) != len(header):
            raise BenchError(f"row {number} of the table has {len(row)} columns, not {len(header)}")
        try:
            rows.append([float(value) for value in row])
        except ValueError:
            raise BenchError(f"row {number} of the table is not numbers: {' '.join(row)!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BenchError("the table holds a value that is not finite")
    return {name: data[:, header.index(name)] for name in names}


def table_in(folder: Path, name: str, names) -> dict:
    """The named columns of a table that ngspice wrote in the folder."""
    path = Path(folder) / name
    if not path.is_file():
        raise BenchError(f"ngspice wrote no {path}")
    try:
        return read_table(path.read_text(), names)
    except BenchError as error:
        raise BenchError(f"{path}: {error}") from None


def main(block: str, benches: dict, run, argv, errors=()) -> int:
    """Runs the bench that argv names and prints its figures as 'name = value'; a bench that
    fails prints why and exits 1."""
    from porcell.figures import FigureError

    if len(argv) != 1 or argv[0] not in benches:
        print(f"usage: python3 -m blocks.{block}.bench {{{'|'.join(benches)}}}", file=sys.stderr)
        return 2
    bench = argv[0]
    try:
        figures = benches[bench](run(bench))
    except (BenchError, FigureError, OSError, *errors) as error:
        print(f"{block} {bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.7g}")
    return 0
