* One code's operating point, with the cell's internal nodes (the drop across R, the K pair's
* gate and drain, the start-up's KICK node; schematic and fault netlists: the
* extracted netlist names its nets after the layout, so iref_probe_pex.ctl leaves them out).
echo "RESULT run=codes seed=$seed code=$code ilo=$&i(vlo) ihi=$&i(vhi) ipd=$&i(vpd) i_vdd=$&i(vdd) vr=$&v(xdut.s2) vn1=$&v(xdut.n1) vn2=$&v(xdut.n2) vkick=$&v(xdut.kick)"
* The devices that set the outputs (the K pair MN1/MN2, the pmos mirror MP1/MP2 and the output
* mirrors MLO/MHI/MPD; schematic names): each one's gm and drain current at this operating point
* (gm/Id of the Pelgrom hand estimate, flow/block_iref.py pelgrom, read from the nominal run: MN2's
* gmb and gds give its source transconductance) and its threshold draw delvto (0 in a nominal run;
* over the Monte Carlo the raw draw of each seed, held against the kit's sigma and seed against seed)
echo "RESULT run=codesop seed=$seed code=$code gm_mn1=$&@n.xdut.xmn1.nsg13_hv_nmos[gm] id_mn1=$&@n.xdut.xmn1.nsg13_hv_nmos[ids] gm_mn2=$&@n.xdut.xmn2.nsg13_hv_nmos[gm] id_mn2=$&@n.xdut.xmn2.nsg13_hv_nmos[ids] gm_mp1=$&@n.xdut.xmp1.nsg13_hv_pmos[gm] id_mp1=$&@n.xdut.xmp1.nsg13_hv_pmos[ids] gm_mp2=$&@n.xdut.xmp2.nsg13_hv_pmos[gm] id_mp2=$&@n.xdut.xmp2.nsg13_hv_pmos[ids] gm_mlo=$&@n.xdut.xmlo.nsg13_hv_pmos[gm] id_mlo=$&@n.xdut.xmlo.nsg13_hv_pmos[ids] gm_mhi=$&@n.xdut.xmhi.nsg13_hv_pmos[gm] id_mhi=$&@n.xdut.xmhi.nsg13_hv_pmos[ids] gm_mpd=$&@n.xdut.xmpd.nsg13_hv_pmos[gm] id_mpd=$&@n.xdut.xmpd.nsg13_hv_pmos[ids] gmb_mn2=$&@n.xdut.xmn2.nsg13_hv_nmos[gmb] gds_mn2=$&@n.xdut.xmn2.nsg13_hv_nmos[gds] dvt_mn1=$&@n.xdut.xmn1.nsg13_hv_nmos[delvto] dvt_mn2=$&@n.xdut.xmn2.nsg13_hv_nmos[delvto] dvt_mp1=$&@n.xdut.xmp1.nsg13_hv_pmos[delvto] dvt_mp2=$&@n.xdut.xmp2.nsg13_hv_pmos[delvto] dvt_mlo=$&@n.xdut.xmlo.nsg13_hv_pmos[delvto] dvt_mhi=$&@n.xdut.xmhi.nsg13_hv_pmos[delvto] dvt_mpd=$&@n.xdut.xmpd.nsg13_hv_pmos[delvto]"
