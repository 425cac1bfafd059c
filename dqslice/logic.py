"""Data-path logic in Icarus"""

import numbers
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from . import measure

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "logic"
WRITE_SOURCES = ["prbs7_gen.sv", "tx_gearbox.sv", "tb/tb_write.sv"]
READ_SOURCES = ["rx_gearbox.sv", "prbs7_chk.sv", "tb/tb_read.sv"]
MAX_NIBBLES = 4096


class LogicError(RuntimeError):
    pass


@dataclass
class Burst:
    words: list
    nibbles: list


@dataclass
class ReadResult:
    words: list
    locked: bool
    checker_errors: int
    checker_bits: int
    offset: int = None
    errors: int = None
    bits: int = None


@dataclass
class Alignment:
    slip: int
    offset: int
    errors: int
    bits: int


def _compile(sources, folder):
    output = Path(folder) / "sim.vvp"
    command = ["iverilog", "-g2012", "-o", str(output)] + [str(LOGIC / name) for name in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not output.is_file():
        raise LogicError(f"iverilog failed: {result.stdout}{result.stderr}".strip())
    return output


def _simulate(program, arguments, folder):
    """Run a compiled driver and return its output lines, raising on any reported error."""
    result = subprocess.run(["vvp", "-n", str(program)] + arguments, cwd=folder,
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    bad = [line for line in text.splitlines()
           if any(mark in line.upper() for mark in ("ERROR", "FATAL", "WARNING"))]
    if result.returncode != 0 or bad or "DONE" not in text.split():
        raise LogicError(f"vvp failed ({result.returncode}): " + (" | ".join(bad) or text[-500:]))
    return [line.split() for line in text.splitlines() if line.strip()]


def _field(lines, key):
    values = [int(line[1]) for line in lines if line[0] == key]
    if len(values) != 1:
        raise LogicError(f"driver printed {key} {len(values)} times")
    return values[0]


def write_burst(words=8, seed=0x7F):
    """PRBS7 words from prbs7_gen and the nibbles that tx_gearbox hands the serialiser."""
    if not 1 <= words <= MAX_NIBBLES // 4 or not 0 <= seed < 128:
        raise LogicError(f"bad burst: {words} words, seed {seed}")

    # Compile and run the write driver
    with tempfile.TemporaryDirectory(prefix="dqslice-write-") as folder:
        program = _compile(WRITE_SOURCES, folder)
        lines = _simulate(program, [f"+words={words}", f"+seed={seed}"], folder)

    # Collect what the driver logged
    sent = [int(line[1], 16) for line in lines if line[0] == "W"]
    nibbles = [int(line[1], 16) for line in lines if line[0] == "N"]
    if len(sent) != words or len(nibbles) != 4 * words:
        raise LogicError(f"asked for {words} words, got {len(sent)} words and {len(nibbles)} nibbles")
    return Burst(sent, nibbles)


class _Reader:
    """The read driver compiled once for several runs."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.program = _compile(READ_SOURCES, folder)

    def run(self, nibbles, slip):
        path = self.folder / "nibbles.hex"
        path.write_text("".join(f"{value:x}\n" for value in nibbles))
        lines = _simulate(self.program, [f"+nibbles={path.name}", f"+count={len(nibbles)}",
                                         f"+slip={slip}"], self.folder)
        words = [int(line[1], 16) for line in lines if line[0] == "R"]
        return ReadResult(words, bool(_field(lines, "LOCKED")), _field(lines, "MISSED"),
                          _field(lines, "BITS"))


def _check_nibbles(nibbles):
    nibbles = list(nibbles)
    if not nibbles or len(nibbles) > MAX_NIBBLES:
        raise LogicError(f"need 1 to {MAX_NIBBLES} nibbles, got {len(nibbles)}")
    for value in nibbles:
        if isinstance(value, bool) or not isinstance(value, numbers.Integral) or not 0 <= value < 16:
            raise LogicError(f"nibble {value!r} is not 0 to 15")
    return [int(value) for value in nibbles]


def _check_slip(slip):
    if isinstance(slip, bool) or not isinstance(slip, numbers.Integral) or not 0 <= slip < 16:
        raise LogicError(f"slip {slip!r} is not 0 to 15")


def read_check(nibbles, slip, sent_words=None, offset=None):
    """Received nibbles through rx_gearbox and prbs7_chk.

    With sent_words the received words are also compared word to word, at the given word
    offset or, without one, at the offset with the fewest errors.
    """
    nibbles = _check_nibbles(nibbles)
    _check_slip(slip)
    with tempfile.TemporaryDirectory(prefix="dqslice-read-") as folder:
        result = _Reader(folder).run(nibbles, int(slip))
    if sent_words is not None:
        _compare(result, sent_words, offset)
    return result


def _compare(result, sent_words, offset):
    if offset is None:
        result.offset, result.errors, result.bits = measure.align_words(sent_words, result.words)
    else:
        result.errors, result.bits = measure.word_errors(sent_words, result.words, offset)
        result.offset = offset


def find_slip(nibbles, sent_words):
    """Bit slip and word offset that line the received words up with the sent ones.

    Every slip runs through rx_gearbox. The fewest errors win, the smallest slip on a tie.
    """
    nibbles = _check_nibbles(nibbles)
    best = None
    with tempfile.TemporaryDirectory(prefix="dqslice-slip-") as folder:
        reader = _Reader(folder)
        for slip in range(16):
            result = reader.run(nibbles, slip)
            _compare(result, sent_words, None)
            if best is None or result.errors < best.errors:
                best = Alignment(slip, result.offset, result.errors, result.bits)
    return best
