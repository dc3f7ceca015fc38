# Spec rows that the shipped design does NOT meet today, each with its variant, block, view and the
# reason. The end-to-end test fails if a row fails that is not listed here, AND if a row listed here
# passes (so this list cannot hide anything or go stale). Every entry is reported in the issue note
# and in the datasheet with its corner and margin. Empty list = everything passes.
known_failures: []
