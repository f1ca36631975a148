"""Render the OTA schematic."""

from putra.netlist import SCHEMATIC, write

if __name__ == "__main__":
    write()
    print(f"rendered {SCHEMATIC.relative_to(SCHEMATIC.parents[1])} from designs/fc_ota.toml")
