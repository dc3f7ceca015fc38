"""whittle.extract.sensitivity: each case removes exactly its group of parasitics (unit level)."""
from whittle.extract.sensitivity import filtered

TEXT = """.subckt amp A G1 VSS
Rpar1 n1 n1__x 12.5
Cpar1 n1 VSS__t 2e-15
Cpar2 n2 VSS__t 3e-15
* coupling between nets
Cpar3 n1__x n2 1e-15
Cpar4 n1 VSS__t 4e-16
Cpar5 n2 n3 5e-16
.ends
"""
NAMES = {"n1": "A", "n2": "G1", "n3": "X"}


def caps(text):
    return {ln.split()[0] for ln in text.splitlines() if ln.startswith("Cpar")}


def test_cases_remove_their_group_only():
    assert caps(filtered(TEXT, NAMES, "full")) == {"Cpar1", "Cpar2", "Cpar3", "Cpar4", "Cpar5"}
    assert caps(filtered(TEXT, NAMES, "nocoup")) == {"Cpar1", "Cpar2"}
    assert caps(filtered(TEXT, NAMES, "nognd")) == {"Cpar3", "Cpar4", "Cpar5"}
    assert caps(filtered(TEXT, NAMES, "nosup")) == {"Cpar1", "Cpar2", "Cpar3", "Cpar5"}
    assert caps(filtered(TEXT, NAMES, "drop:A")) == {"Cpar1", "Cpar2", "Cpar5"}
    assert caps(filtered(TEXT, NAMES, "droppair:G1/X")) == {"Cpar1", "Cpar2", "Cpar3", "Cpar4"}
    assert "Rpar1 n1 n1__x 1e-3" in filtered(TEXT, NAMES, "noR")
    assert "Rpar1 n1 n1__x 12.5" in filtered(TEXT, NAMES, "full")
