# A signoff configuration's cell part for tests/test_simenv.py: two [library] cells, the slicer
# given a layout by its [[cell]] entry, and one more cell (div4) added by a [[cell]] entry alone.
[library]
cells = ["rxterm", "slicer"]
schematic = "spice/{cell}.spice"

[[cell]]
name = "slicer"
layout = "build/gds/slicer.gds"

[[cell]]
name = "div4"
