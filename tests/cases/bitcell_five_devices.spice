* bit cell with one pull-up missing: not a 6T cell
.subckt bitcell BL BLB WL VDDA VSS
XMPD1 Q QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.64u pd=0.64u
XMPD2 QB Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.64u pd=0.64u
XMPG1 BL WL Q VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0255p ad=0.0255p ps=0.49u pd=0.49u
XMPG2 BLB WL QB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0255p ad=0.0255p ps=0.49u pd=0.49u
XMPU1 Q QB VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0255p ad=0.036p ps=0.49u pd=0.78u
.ends
