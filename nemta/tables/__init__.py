from .table import QUANTITIES, Table, TableError, drain_noise, integrate, load, load_file, lookup

__all__ = ["QUANTITIES", "Table", "TableError", "drain_noise", "integrate", "load", "load_file", "lookup"]
