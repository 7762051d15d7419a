# Test layout writer

# Usage: $PYTHON_EXE text_gds.py LAYER_FILE OUT_FOLDER TEXT_FILE...
# Each text file holds small layouts, one GDS each, in lines of these forms, in micrometres:
#   layout NAME ?TOP?             starts a layout, with top cell olidec_core unless TOP is given
#   box LAYER[,LAYER...] X1 Y1 X2 Y2
# A layer is a name of the kit's layer properties file (LAYER_FILE), such as PWell.block.
# A bare name such as Metal1 stands for its drawing layer.

import os
import sys
import xml.etree.ElementTree as tree

import klayout.db as db


# Read the kit's layer names and numbers
def read_layers(path):
    layers = {}
    for node in tree.parse(path).getroot().iter("properties"):
        name = node.findtext("name")
        source = node.findtext("source")
        if name and source and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            layers[name] = (int(layer), int(datatype))
    return layers


# Look up one layer name
def layer_number(layers, name, where):
    for key in (name, name + ".drawing"):
        if key in layers:
            return layers[key]
    raise SystemExit(f"{where}: the kit has no layer {name}")


# Read the layouts of one text file as name, top and boxes
def read_layouts(path, layers):
    layouts = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            where = f"{path}:{number}"
            words = line.split("#")[0].split()
            if not words:
                continue
            if words[0] == "layout" and len(words) in (2, 3):
                top = words[2] if len(words) == 3 else "olidec_core"
                layouts.append((words[1], top, []))
            elif words[0] == "box" and len(words) == 6 and layouts:
                try:
                    corners = [float(word) for word in words[2:]]
                except ValueError:
                    raise SystemExit(f"{where}: a corner is not a number")
                for name in words[1].split(","):
                    layouts[-1][2].append((layer_number(layers, name, where), corners))
            else:
                raise SystemExit(f"{where}: cannot read '{line.strip()}'")
    return layouts


# Write each layout as a GDS file
def main():
    if len(sys.argv) < 4:
        raise SystemExit("usage: text_gds.py LAYER_FILE OUT_FOLDER TEXT_FILE...")
    layers = read_layers(sys.argv[1])
    folder = sys.argv[2]
    written = set()
    for path in sys.argv[3:]:
        for name, top, boxes in read_layouts(path, layers):
            if name in written:
                raise SystemExit(f"{path}: layout {name} is given twice")
            written.add(name)
            layout = db.Layout()
            layout.dbu = 0.001
            cell = layout.create_cell(top)
            for (layer, datatype), corners in boxes:
                cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*corners))
            layout.write(os.path.join(folder, name + ".gds"))
    print(f"text_gds: wrote {len(written)} layouts to {folder}")


main()
