"""Block layouts, drawn by our own klayout.db code from the same Circuit the benches use.

Each block module whittle/blocks/<block>.py provides
    draw(variant, circuit, gds_path, **faults) -> pathlib.Path
writing a GDS whose top cell is named after the block, with a prBoundary (189/4) around it and
the block's pins labelled (x/2 + x/25). `faults` are planted-fault switches for the tests."""
LAYOUTS = {"amp": "whittle.blocks.amp:draw", "mux": "whittle.blocks.mux:draw",
           "esd": "whittle.blocks.esd:draw", "channel": "whittle.blocks.channel:draw"}
