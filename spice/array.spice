* AGOLA bit-cell array: 16 rows of 16 cells, bit b on columns 4b to 4b+3

.subckt row BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 WL VDDA VSS
Xc0 BL0 BLB0 WL VDDA VSS bitcell
Xc1 BL1 BLB1 WL VDDA VSS bitcell
Xc2 BL2 BLB2 WL VDDA VSS bitcell
Xc3 BL3 BLB3 WL VDDA VSS bitcell
Xc4 BL4 BLB4 WL VDDA VSS bitcell
Xc5 BL5 BLB5 WL VDDA VSS bitcell
Xc6 BL6 BLB6 WL VDDA VSS bitcell
Xc7 BL7 BLB7 WL VDDA VSS bitcell
Xc8 BL8 BLB8 WL VDDA VSS bitcell
Xc9 BL9 BLB9 WL VDDA VSS bitcell
Xc10 BL10 BLB10 WL VDDA VSS bitcell
Xc11 BL11 BLB11 WL VDDA VSS bitcell
Xc12 BL12 BLB12 WL VDDA VSS bitcell
Xc13 BL13 BLB13 WL VDDA VSS bitcell
Xc14 BL14 BLB14 WL VDDA VSS bitcell
Xc15 BL15 BLB15 WL VDDA VSS bitcell
* wordline wire, 16 cell pitches, estimated until drawn
Xwire WL VSS cparasitic c=8f
.ends row

.subckt array BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDA VSS
Xr0 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 WL0 VDDA VSS row
Xr1 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 WL1 VDDA VSS row
Xr2 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 WL2 VDDA VSS row
Xr3 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 WL3 VDDA VSS row
Xr4 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 WL4 VDDA VSS row
Xr5 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 WL5 VDDA VSS row
Xr6 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 WL6 VDDA VSS row
Xr7 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 WL7 VDDA VSS row
Xr8 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 WL8 VDDA VSS row
Xr9 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 WL9 VDDA VSS row
Xr10 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 WL10 VDDA VSS row
Xr11 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 WL11 VDDA VSS row
Xr12 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 WL12 VDDA VSS row
Xr13 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 WL13 VDDA VSS row
Xr14 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 WL14 VDDA VSS row
Xr15 BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 WL15 VDDA VSS row
* bitline and supply wires, estimated until drawn
Xwbl0 BL0 VSS cparasitic c=6f
Xwblb0 BLB0 VSS cparasitic c=6f
Xwbl1 BL1 VSS cparasitic c=6f
Xwblb1 BLB1 VSS cparasitic c=6f
Xwbl2 BL2 VSS cparasitic c=6f
Xwblb2 BLB2 VSS cparasitic c=6f
Xwbl3 BL3 VSS cparasitic c=6f
Xwblb3 BLB3 VSS cparasitic c=6f
Xwbl4 BL4 VSS cparasitic c=6f
Xwblb4 BLB4 VSS cparasitic c=6f
Xwbl5 BL5 VSS cparasitic c=6f
Xwblb5 BLB5 VSS cparasitic c=6f
Xwbl6 BL6 VSS cparasitic c=6f
Xwblb6 BLB6 VSS cparasitic c=6f
Xwbl7 BL7 VSS cparasitic c=6f
Xwblb7 BLB7 VSS cparasitic c=6f
Xwbl8 BL8 VSS cparasitic c=6f
Xwblb8 BLB8 VSS cparasitic c=6f
Xwbl9 BL9 VSS cparasitic c=6f
Xwblb9 BLB9 VSS cparasitic c=6f
Xwbl10 BL10 VSS cparasitic c=6f
Xwblb10 BLB10 VSS cparasitic c=6f
Xwbl11 BL11 VSS cparasitic c=6f
Xwblb11 BLB11 VSS cparasitic c=6f
Xwbl12 BL12 VSS cparasitic c=6f
Xwblb12 BLB12 VSS cparasitic c=6f
Xwbl13 BL13 VSS cparasitic c=6f
Xwblb13 BLB13 VSS cparasitic c=6f
Xwbl14 BL14 VSS cparasitic c=6f
Xwblb14 BLB14 VSS cparasitic c=6f
Xwbl15 BL15 VSS cparasitic c=6f
Xwblb15 BLB15 VSS cparasitic c=6f
Xwvdda VDDA VSS cparasitic c=40f
.ends array
