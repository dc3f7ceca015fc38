"""Layout primitives on klayout.db for IHP SG13G2 (see API.md in this folder)."""
