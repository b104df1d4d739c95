"""The project's own layout checks. Each reads built views only, never a generator."""
