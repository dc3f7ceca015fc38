"""Which block generators exist: block name -> "module:function" building its Circuit from a
Variant. A block whose module is not written yet is simply not available (the flow says
"not built yet" for it instead of failing on an import)."""
from __future__ import annotations


from whittle import import_entry

BLOCK_BUILDERS = {
    "amp": "whittle.netlist.amp:build_amp",
    "mux": "whittle.netlist.mux:build_mux",
    "esd": "whittle.netlist.esd:build_esd",
    "channel": "whittle.netlist.channel:build_channel",
}
# A block built from other blocks is available only when they all are.
BLOCK_NEEDS = {"channel": ["amp", "mux", "esd"]}


def builder(block: str):
    """The builder function of a block, or None if its module (or a whittle module it needs)
    does not exist yet. Any other import error is a bug and is raised."""
    return import_entry(BLOCK_BUILDERS[block])


def available_blocks() -> list:
    """Names of the blocks whose builder can be imported, in BLOCK_BUILDERS order."""
    return [b for b in BLOCK_BUILDERS if builder(b) is not None
            and all(builder(n) is not None for n in BLOCK_NEEDS.get(b, []))]


def build_block(block: str, variant):
    """The block's Circuit for a variant (KeyError for an unknown block, LookupError if its
    generator does not exist yet)."""
    fn = builder(block)
    if fn is None or block not in available_blocks():
        raise LookupError(f"block {block}: generator {BLOCK_BUILDERS[block]} not built yet")
    return fn(variant)
