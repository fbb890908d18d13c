"""Phase step response of the real-number model"""

import subprocess
from pathlib import Path

import numpy as np

from lowrail.measure import phase_errors
from lowrail.waveform import WaveformError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / line.strip() for line in (ROOT / "model" / "sources.f").read_text().split()]
BENCH = ROOT / "model" / "step_bench.sv"
REF_HZ = 50e6


class ModelError(RuntimeError):
    """A model run that failed or printed nothing to measure."""


def bits(value, width, name):
    """A setting as a string of bits, from "01" or from an integer."""
    if isinstance(value, str):
        text = value.strip()
    elif isinstance(value, (int, np.integer)) and not isinstance(value, bool) and 0 <= value < 2**width:
        text = format(int(value), f"0{width}b")
    else:
        raise ModelError(f"{name} {value!r} is not a {width}-bit code")
    if len(text) != width or set(text) - {"0", "1"}:
        raise ModelError(f"{name} {value!r} is not a {width}-bit code")
    return text


def compile_bench(folder):
    """Compile the models and the step testbench into folder."""
    image = Path(folder) / "step_bench.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES), str(BENCH)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return image


def read_edges(lines):
    """Reference and fb edge times from the testbench's lines."""
    edges = {"ref": [], "fb": []}
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0] in edges:
            try:
                edges[words[0]].append(float(words[1]))
            except ValueError:
                raise ModelError(f"garbled edge line: {line!r}") from None
    return np.array(edges["ref"]), np.array(edges["fb"])


def step_errors(fit_path, band, icp, trim, vctrl, start_error, cycles, folder):
    """Phase error at the detector, in seconds, at each of cycles reference edges after the pump starts.

    The model starts with both filter capacitors at vctrl, vreg settled and the ring running, and the reference
    is placed start_error ahead of fb at the detector when the pump turns on. Positive errors mean fb is late.
    """
    fit_path = Path(fit_path)
    if not fit_path.is_file():
        raise ModelError(f"no fit file at {fit_path}")
    if not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise ModelError(f"cycles must be a positive count, not {cycles!r}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # compile and run
    image = compile_bench(folder)
    command = [
        "vvp", "-n", str(image), f"+fit={fit_path.resolve()}",
        f"+band={bits(band, 2, 'band')}", f"+icp={bits(icp, 2, 'icp')}", f"+trim={bits(trim, 3, 'trim')}",
        f"+vctrl={float(vctrl):.9g}", f"+start_error={float(start_error):.9g}",
        f"+ref_period={1 / REF_HZ:.9g}", f"+cycles={int(cycles)}",
    ]
    result = subprocess.run(command, capture_output=True, text=True)
    log = folder / "step.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise ModelError(f"the model run failed (exit {result.returncode}), see {log}")
    if "done" not in result.stdout.split():
        raise ModelError(f"the model run did not finish, see {log}")

    # pair each reference edge with its fb edge
    ref_edges, fb_edges = read_edges(result.stdout.splitlines())
    if len(ref_edges) < cycles:
        raise ModelError(f"{len(ref_edges)} reference edges in the run, {cycles} wanted, see {log}")
    try:
        return phase_errors(ref_edges[:cycles], fb_edges, 1 / REF_HZ)
    except WaveformError as error:
        raise ModelError(f"{error}, see {log}") from None
