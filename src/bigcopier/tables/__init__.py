# Device tables

from bigcopier.tables.lookup import QUANTITIES, Table, TableError, load_table, table_path

__all__ = ["QUANTITIES", "Table", "TableError", "load_table", "table_path"]
