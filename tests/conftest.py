from pathlib import Path

import measure  # noqa: F401  (sets the BLAS threads before numpy loads)
import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"


def write_wrdata(path, scale_name, scale, columns):
    """Write columns as ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    names = [scale_name]
    data = [np.asarray(scale, dtype=float)]
    for name, value in columns.items():
        value = np.asarray(value)
        if np.iscomplexobj(value):
            names += [name, name]
            data += [value.real, value.imag]
        else:
            names.append(name)
            data.append(value.astype(float))
    header = "".join(f" {name:<15s}" for name in names)
    np.savetxt(path, np.column_stack(data), fmt=" % .8e", delimiter="", header=header, comments="")


def jittered_time(stop, step, seed=1):
    """Non-uniform time points from 0 to stop, as a simulator's steps might fall."""
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.3, 1.7, int(1.2 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def run_main(main, argv, capsys):
    """Figures a main prints, as {name: value}."""
    main(argv)
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name.strip()] = float(value)
    return figures


@pytest.fixture
def cases():
    return CASES
