# Routed DEF and cell GDS into one GDS

import os
import sys

import pya


def fail(message):
    print(f"error: {message}")
    sys.exit(1)


def readable(path, kind):
    if not os.path.isfile(path) or not os.access(path, os.R_OK):
        fail(f"{path}: no such {kind}")
    return os.path.abspath(path)


# Inputs, as -rd name=value; lists are separated by spaces
def_path = readable(def_file, "DEF file")
lef_paths = [readable(path, "LEF file") for path in lefs.split()]
gds_paths = [readable(path, "GDS file") for path in gds.split()]
map_path = readable(layer_map, "layer map")

# Read each LEF on its own first, so that an error names its file
for path in lef_paths:
    try:
        pya.Layout().read(path)
    except RuntimeError as error:
        fail(f"{path}: cannot read LEF: {str(error).splitlines()[0]}")

cells = pya.Layout()
for path in gds_paths:
    try:
        cells.read(path)
    except RuntimeError as error:
        fail(f"{path}: cannot read GDS: {str(error).splitlines()[0]}")

options = pya.LoadLayoutOptions()
config = options.lefdef_config
config.lef_files = lef_paths
config.read_lef_with_def = False
config.map_file = map_path
config.macro_layouts = [cells]

# KLayout reports an unknown macro as a warning and draws an empty cell,
# so every component must name a cell of the GDS files
with open(def_path) as handle:
    text = handle.read()
if "END DESIGN" not in text:
    fail(f"{def_path}: garbled DEF: no END DESIGN")
block = pya.Layout()
try:
    block.read(def_path, options)
except RuntimeError as error:
    fail(f"{def_path}: cannot read DEF: {str(error).splitlines()[0]}")

top = block.top_cells()
if len(top) != 1:
    fail(f"{def_path}: {len(top)} top cells, not one")
top = top[0]
placed = set()
for instance in top.each_inst():
    placed.add(instance.cell.name)
for name in sorted(placed):
    if name.startswith("VIA_"):
        continue
    if not cells.has_cell(name):
        fail(f"{def_path}: component cell {name} is in no GDS file")

block.write(output)
print(f"wrote {output}: {top.name} with {sum(1 for _ in top.each_inst())} instances")
