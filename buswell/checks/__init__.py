"""buswell's own layout checks, in KLayout Python (klayout.db)."""
