from kisa_gmid.tables.table import DEVICES, Table, TableError, load, lookup

__all__ = ["DEVICES", "Table", "TableError", "load", "lookup"]
