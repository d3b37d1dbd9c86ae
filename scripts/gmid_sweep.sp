* gm/ID and fT sweep of sg13_lv_nmos and sg13_lv_pmos
.include corner.sp
.param lch=0.5u vds=0.3
XMN dn gn 0 0 sg13_lv_nmos w=1u l={lch} ng=1
VDN dn 0 {vds}
VGN gn 0 0.5
XMP dp gp 0 0 sg13_lv_pmos w=1u l={lch} ng=1
VDP dp 0 {-vds}
VGP gp 0 -0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4

* sweep every length at both drain biases
foreach vd 0.15 0.3 0.5
  foreach len 0.13u 0.2u 0.3u 0.5u 1u 2u
    alterparam lch=$len
    alterparam vds=$vd
    reset
    save @n.xmn.nsg13_lv_nmos[ids] @n.xmn.nsg13_lv_nmos[gm] @n.xmn.nsg13_lv_nmos[gds] @n.xmn.nsg13_lv_nmos[cgg] @n.xmn.nsg13_lv_nmos[cgsol] @n.xmn.nsg13_lv_nmos[cgdol] @n.xmn.nsg13_lv_nmos[vth] @n.xmn.nsg13_lv_nmos[vdss]
    dc VGN 0.1 1.2 0.01
    wrdata nmos_{$len}_{$vd}.txt @n.xmn.nsg13_lv_nmos[ids] @n.xmn.nsg13_lv_nmos[gm] @n.xmn.nsg13_lv_nmos[gds] @n.xmn.nsg13_lv_nmos[cgg] @n.xmn.nsg13_lv_nmos[cgsol] @n.xmn.nsg13_lv_nmos[cgdol] @n.xmn.nsg13_lv_nmos[vth] @n.xmn.nsg13_lv_nmos[vdss]
    save @n.xmp.nsg13_lv_pmos[ids] @n.xmp.nsg13_lv_pmos[gm] @n.xmp.nsg13_lv_pmos[gds] @n.xmp.nsg13_lv_pmos[cgg] @n.xmp.nsg13_lv_pmos[cgsol] @n.xmp.nsg13_lv_pmos[cgdol] @n.xmp.nsg13_lv_pmos[vth] @n.xmp.nsg13_lv_pmos[vdss]
    dc VGP -0.1 -1.2 -0.01
    wrdata pmos_{$len}_{$vd}.txt @n.xmp.nsg13_lv_pmos[ids] @n.xmp.nsg13_lv_pmos[gm] @n.xmp.nsg13_lv_pmos[gds] @n.xmp.nsg13_lv_pmos[cgg] @n.xmp.nsg13_lv_pmos[cgsol] @n.xmp.nsg13_lv_pmos[cgdol] @n.xmp.nsg13_lv_pmos[vth] @n.xmp.nsg13_lv_pmos[vdss]
  end
end
quit
.endc
.end
