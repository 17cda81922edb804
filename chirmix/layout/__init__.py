"""Own layout primitives (klayout.db) and the kit DRC/LVS sign-off harness."""
