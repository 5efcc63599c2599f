import pytest

from spals.data import write


@pytest.fixture
def run(capsys):
    """Run a module's main on a folder; return its exit code, printed figures and error text."""

    def run(main, folder, *options):
        code = main([str(folder), *options])
        captured = capsys.readouterr()
        figures = {}
        for line in captured.out.splitlines():
            name, value = line.split(" = ")
            figures[name] = float(value)
        return code, figures, captured.err

    return run


@pytest.fixture
def measure_file(tmp_path, run):
    """Write columns as a module's data file in a fresh folder, then run the module on it."""

    def measure_file(main, data_file, columns, *options):
        write(tmp_path / data_file, columns)
        return run(main, tmp_path, *options)

    return measure_file
