# ----------------------------------------------------------------------------
# centroids.py    Centroids of the RS segments in the core layout
# ----------------------------------------------------------------------------

import os
import sys

import klayout.db as db

# ============================================================================
# Arguments and segments
# ============================================================================

if len(sys.argv) != 2:
    sys.exit("usage: centroids.py LAYOUT.gds")
gds = sys.argv[1]
if not os.path.isfile(gds):
    sys.exit(f"centroids: no layout {gds}")

# Segment, trim bit and unit count, as in the schematic
SEGMENTS = [
    ("R0", "fixed", 25),
    ("R4", "4", 16),
    ("R3", "3", 8),
    ("R2", "2", 4),
    ("R1", "1", 2),
    ("R00", "0", 1),
    ("RD", "dummy", 8),
]
UNIT_CELL = "sky130_fd_pr__res_high_po_5p73"
NAME_PROPERTY = 61

# ============================================================================
# Units
# ============================================================================

# Magic keeps each instance name as GDS property 61, and the layout script
# names each unit after its segment, column and row (R2_7_0).
layout = db.Layout()
layout.read(gds)
top = layout.top_cell()

units = {name: [] for name, _, _ in SEGMENTS}
for instance in top.each_inst():
    if not instance.cell.name.startswith(UNIT_CELL):
        continue
    name = instance.property(NAME_PROPERTY)
    segment = str(name).split("_")[0] if name is not None else ""
    if segment not in units:
        sys.exit(f"centroids: unit {name} belongs to no known segment")
    units[segment].append(instance.dbbox().center())

for name, _, count in SEGMENTS:
    if len(units[name]) != count:
        sys.exit(f"centroids: {name} has {len(units[name])} units, not {count}")

# ============================================================================
# Table
# ============================================================================

everything = [centre for centres in units.values() for centre in centres]
left = min(centre.x for centre in everything)
right = max(centre.x for centre in everything)
bottom = min(centre.y for centre in everything)
top_y = max(centre.y for centre in everything)
middle_x = (left + right) / 2
middle_y = (bottom + top_y) / 2

print(f"RS array centre at x = {middle_x:.3f} um, y = {middle_y:.3f} um")
print(f"{'Segment':<8} {'Bit':<6} {'Units':>5} {'x (um)':>9} {'y (um)':>9} "
      f"{'dx (um)':>8} {'dy (um)':>8}")
for name, bit, count in SEGMENTS:
    x = sum(centre.x for centre in units[name]) / count
    y = sum(centre.y for centre in units[name]) / count
    dx = round(x - middle_x, 3) + 0.0
    dy = round(y - middle_y, 3) + 0.0
    print(f"{name:<8} {bit:<6} {count:>5} {x:>9.3f} {y:>9.3f} {dx:>8.3f} {dy:>8.3f}")

