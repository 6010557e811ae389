# EXTBlock over rppd resistors
import sys

import klayout.db as db

PSD = (14, 0)
EXTBLOCK = (111, 0)

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
psd = layout.layer(*PSD)
extblock = layout.layer(*EXTBLOCK)

# Copy each rppd cell's pSD onto EXTBlock, since Magic writes the resistor without it
count = 0
for cell in layout.each_cell():
    if not cell.name.startswith("rppd"):
        continue
    region = db.Region(cell.shapes(psd))
    if region.is_empty():
        sys.exit(f"error: rppd cell {cell.name} has no pSD")
    cell.shapes(extblock).insert(region)
    count += 1

if count == 0:
    sys.exit(f"error: {path} holds no rppd cell")
layout.write(path)
print(f"added EXTBlock to {count} rppd cells in {path}")
