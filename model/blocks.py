"""Block runs that give the chain model its parameters at one corner and mismatch sample."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

DECKS = Path(__file__).parent / "blocks"
ROOT = Path(__file__).resolve().parent.parent

FIGURES = {
    "ta": ["vbpt_v", "gm_p_s", "gm_n_s", "conv_gm_p_s", "conv_gm_n_s", "mute_ratio", "g_hd_p_s", "g_hd_n_s",
           "c_if_p_f", "c_if_n_f"],
    "ota": ["os_out_p_v", "os_out_n_v", "os_dump_p_v", "os_dump_n_v",
            "fu_out_p_hz", "fu_out_n_hz", "fu_dump_p_hz", "fu_dump_n_hz"],
    "comparator": ["cmp_sign", "cmp_delay_s", "cmp_offset_v"],
    "dac": ["dac_step_v", "half_ratio", "vcm_v"],
    "core": ["c_h_p_f", "c_h_n_f", "c_r_p_f", "c_r_n_f", "c_b_p_f", "c_b_n_f"],
}

# ngspice reads .spiceinit from the folder it starts in; these match the settings of signoff's own runs
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# Lines that void a run even when ngspice exits with 0. A failed operating point turns into a
# transient one without an error, and a failed measure leaves its vector at its old value.
FAILURES = [
    re.compile(r"^\s*Error\b", re.IGNORECASE),
    re.compile(r"\bmeasure\b.*\bfailed\b", re.IGNORECASE),
    re.compile(r"Transient op started"),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"\bno convergence\b", re.IGNORECASE),
]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?(?:nan|inf|infinity)"


class BlockError(RuntimeError):
    """A block run that failed or printed figures that cannot be trusted."""


def deck_text(name, header, netlist, root, source=None, overrides=None):
    """The runnable deck: the title line, the corner header and the cells, then the deck's body.

    The deck is model/blocks/NAME.sp unless another source file is given. Overrides are .param
    values set ahead of the control block, after the deck's own."""
    text = Path(source or DECKS / f"{name}.sp").read_text()
    title, _, body = text.partition("\n")
    body = body.replace("$ROOT", str(root))
    if overrides:
        lines = "".join(f".param {key}={value:.9g}\n" for key, value in overrides.items())
        head, control, rest = body.partition("\n.control\n")
        if not control:
            raise BlockError(f"{name}: no .control block to set {', '.join(overrides)} ahead of")
        body = f"{head}\n{lines}.control\n{rest}"
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def parse(text, expected, deck="deck"):
    """Every expected figure in the text of a run, as a dict; lines of other names are ignored."""
    figures = {}
    for line in text.splitlines():
        for pattern in FAILURES:
            if pattern.search(line):
                raise BlockError(f"{deck}: {line.strip()}")
        words = line.split()
        if not words:
            continue
        name = words[0]
        if name not in expected:
            continue
        match = re.fullmatch(rf"\s*(\w+)\s*=\s*({NUMBER})\s*", line, re.IGNORECASE)
        if not match:
            raise BlockError(f"{deck}: unparsed figure line {line.strip()!r}")
        if name in figures:
            raise BlockError(f"{deck}: {name} printed twice")
        value = float(match.group(2))
        if not math.isfinite(value):
            raise BlockError(f"{deck}: {name} = {value}")
        figures[name] = value
    missing = [name for name in expected if name not in figures]
    if missing:
        raise BlockError(f"{deck}: no {', '.join(missing)}")
    return figures


def run_deck(name, folder, header, netlist, root, overrides=None):
    """Runs one deck in folder, returns (figures, CPU seconds)."""
    path = folder / f"{name}.sp"
    path.write_text(deck_text(name, header, netlist, root, overrides=overrides))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    (folder / f"{name}.log").write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-10:])
        raise BlockError(f"{name}: ngspice exited with {result.returncode}\n{tail}")
    return parse(result.stdout, FIGURES[name], name), cpu


def run_blocks(work_dir, header, netlist, root=ROOT, decks=None, cpu=None, overrides=None):
    """Runs the block decks in work_dir/blocks and returns every figure as {name: value}.

    overrides maps a deck's name to .param values that replace the deck's own."""
    folder = Path(work_dir) / "blocks"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    header = Path(header).resolve()
    netlist = Path(netlist).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise BlockError(f"missing {path}")
    params = {}
    for name in decks or FIGURES:
        figures, seconds = run_deck(name, folder, header, netlist, Path(root).resolve(),
                                    (overrides or {}).get(name))
        if cpu is not None:
            cpu[name] = seconds
        for key, value in figures.items():
            if key in params:
                raise BlockError(f"{name}: {key} already given by another deck")
            params[key] = value
    return params


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        work_dir = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"blocks: {missing.args[0]} is not set", file=sys.stderr)
        return 1
    unknown = [name for name in argv if name not in FIGURES]
    if unknown:
        print(f"blocks: no deck {', '.join(unknown)}; the decks are {', '.join(FIGURES)}", file=sys.stderr)
        return 1
    cpu = {}
    try:
        params = run_blocks(work_dir, header, netlist, ROOT, decks=argv or None, cpu=cpu)
    except (BlockError, OSError) as error:
        for name, seconds in cpu.items():
            print(f"blocks: {name} took {seconds:.1f} CPU seconds", file=sys.stderr)
        print(f"blocks: {error}", file=sys.stderr)
        return 1

    for name, seconds in cpu.items():
        print(f"blocks: {name} took {seconds:.1f} CPU seconds", file=sys.stderr)
    lines = [f"{name} {value:.9g}" for name, value in params.items()]
    (Path(work_dir) / "blocks" / "params.txt").write_text("\n".join(lines) + "\n")
    for name, value in params.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
