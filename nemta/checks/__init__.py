import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def bench(name):
    """A script of benches/ as a module, so that its output is read as the bench reads it."""
    path = ROOT / "benches" / f"{name}.py"
    loader = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(loader)
    loader.loader.exec_module(module)
    return module


def publish(text, report=None):
    """Print a report, and write it to a file as well where one is named."""
    print(text, end="")
    if report:
        Path(report).parent.mkdir(parents=True, exist_ok=True)
        Path(report).write_text(text)
