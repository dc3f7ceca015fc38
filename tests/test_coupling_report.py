"""whittle.extract.coupling: coupling pieces summed per schematic net pair and located, and the
layout targets checked (unit level: a hand-made trace, no LVS run)."""
import klayout.db as db

from whittle.extract.coupling import check, report_from, where


def test_pieces_summed_per_schematic_pair_and_located():
    names = {"n1": "G1", "n2": "X", "n3": "G1", "VSS": "VSS", "n4": "BL"}
    b = db.Box(0, 0, 1000, 200)
    trace = [("n1", "Metal3", b, "n2", "Metal3", b.moved(0, 500), 200.0),        # G1-X 0.2 fF
             ("n2", "Metal4", b, "n3", "Metal5", b, 150.0),                       # X-G1 again (other order)
             ("n1", "Metal3", b, "VSS", "Metal3", b.moved(0, -500), 5000.0),      # to a supply
             ("n4", "Metal2", b, "n1", "Metal2", b.moved(0, 5000), 1200.0)]       # BL-G1 1.2 fF
    rep = report_from(None, trace, names)
    assert abs(rep.c("G1", "X") - 0.35e-15) < 1e-21
    assert abs(rep.c("X", "G1") - 0.35e-15) < 1e-21
    lines = where(rep, "G1", "X")
    assert any("Metal3" in ln for ln in lines) and any("Metal5" in ln for ln in lines)
    bad = check(rep)
    assert any(s.startswith("G1-X") for s in bad)          # over the 0.3 fF limit of G1-X
    assert any(s.startswith("BL-G1") for s in bad)         # a hot net to another signal net, over 1 fF
    assert not any("VSS" in s for s in bad)                # supplies are shields, not victims
