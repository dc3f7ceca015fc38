* gm/Id, intrinsic gain and Cgg of one device type over Vgs and L (filled by whittle.devices.characterize)
* {{dev}} at |Vds| = {{vds}} V, W = {{w}} (one finger), source and bulk at the rail; one wrdata file per L.
{{libs}}
.param LL=1u
.option temp={{temp}}
Vdd vdd 0 1.2
Vd d 0 {{vd}}
Vg g 0 0.6
XM d g {{src}} {{src}} {{model}} w={{w}} l={LL}
.control
foreach L {{lengths}}
  alterparam LL=$L
  reset
  save v(g) @n.xm.n{{model}}[ids] @n.xm.n{{model}}[gm] @n.xm.n{{model}}[gds] @n.xm.n{{model}}[cgg] @n.xm.n{{model}}[vth]
  dc Vg {{vstart}} {{vstop}} {{vstep}}
  set fn = {{dev}}_$L
  wrdata $fn v(g) @n.xm.n{{model}}[ids] @n.xm.n{{model}}[gm] @n.xm.n{{model}}[gds] @n.xm.n{{model}}[cgg] @n.xm.n{{model}}[vth]
  * Cgg is an op-only quantity (zero in a DC sweep): a coarser op loop, echoed as CGG lines
  foreach vgv {{cgg_points}}
    alter Vg dc = $vgv
    op
    echo CGG $L $vgv $&@n.xm.n{{model}}[cgg]
  end
end
echo RESULT done 1
.endc
.end
