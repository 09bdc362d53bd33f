* bit cell without the pull-up of Q: Q cannot be held high
.subckt bitcell BL BLB WL VDDA VSS
XMPD1 Q QB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.102p ad=0.102p ps=0.94u pd=0.94u
XMPD2 QB Q VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.102p ad=0.102p ps=0.94u pd=0.94u
XMPG1 BL WL Q VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.64u pd=0.64u
XMPG2 BLB WL QB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.64u pd=0.64u
XMPU2 QB Q VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.0255p ad=0.036p ps=0.49u pd=0.78u
.ends
