"""Specification table and variant records."""
from .table import SpecTable, load_spec, Corner
from .variant import Variant, VariantError, load_variant, LOAD_CLASSES, ESD_CLASSES, MUX_INPUTS
