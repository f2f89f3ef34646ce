import importlib
import pkgutil


class CellError(LookupError):
    pass


def find(name, kit):
    for module in pkgutil.iter_modules(__path__):
        builder = getattr(importlib.import_module(f"{__name__}.{module.name}"), "build", None)
        if builder and (cell := builder(kit=kit)).name == name:
            return cell
    raise CellError(f"no cell named {name}")
