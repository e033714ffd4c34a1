"""klayout.db generators, run inside KLayout; nothing here imports beyond the standard library and pya."""
