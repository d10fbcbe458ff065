.subckt array_reduced BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLC VDDAR VSS VDD SKA SKB SKC SKP

* WORD 0
xw0b0 BL0 BLB0 WL0 VDDAR VSS bitcell
xw0b1 BL1 BLB1 WL0 VDDAR VSS bitcell
xw0b2 BL2 BLB2 WL0 VDDAR VSS bitcell
xw0b3 BL3 BLB3 WL0 VDDAR VSS bitcell
xw0b4 BL4 BLB4 WL0 VDDAR VSS bitcell
xw0b5 BL5 BLB5 WL0 VDDAR VSS bitcell
xw0b6 BL6 BLB6 WL0 VDDAR VSS bitcell
xw0b7 BL7 BLB7 WL0 VDDAR VSS bitcell
xw0b8 BL8 BLB8 WL0 VDDAR VSS bitcell
xw0b9 BL9 BLB9 WL0 VDDAR VSS bitcell
xw0b10 BL10 BLB10 WL0 VDDAR VSS bitcell
xw0b11 BL11 BLB11 WL0 VDDAR VSS bitcell
xw0b12 BL12 BLB12 WL0 VDDAR VSS bitcell
xw0b13 BL13 BLB13 WL0 VDDAR VSS bitcell
xw0b14 BL14 BLB14 WL0 VDDAR VSS bitcell
xw0b15 BL15 BLB15 WL0 VDDAR VSS bitcell

* COLUMN 0
xw1b0 BL0 BLB0 WL1 VDDAR VSS bitcell
xw2b0 BL0 BLB0 WL2 VDDAR VSS bitcell
xw3b0 BL0 BLB0 WL3 VDDAR VSS bitcell
xw4b0 BL0 BLB0 WL4 VDDAR VSS bitcell
xw5b0 BL0 BLB0 WL5 VDDAR VSS bitcell
xw6b0 BL0 BLB0 WL6 VDDAR VSS bitcell
xw7b0 BL0 BLB0 WL7 VDDAR VSS bitcell
xw8b0 BL0 BLB0 WL8 VDDAR VSS bitcell
xw9b0 BL0 BLB0 WL9 VDDAR VSS bitcell
xw10b0 BL0 BLB0 WL10 VDDAR VSS bitcell
xw11b0 BL0 BLB0 WL11 VDDAR VSS bitcell
xw12b0 BL0 BLB0 WL12 VDDAR VSS bitcell
xw13b0 BL0 BLB0 WL13 VDDAR VSS bitcell
xw14b0 BL0 BLB0 WL14 VDDAR VSS bitcell
xw15b0 BL0 BLB0 WL15 VDDAR VSS bitcell

* CANARY ROW
xcanary0 BL0 BLB0 WLC VDDAR VSS VDD SKA SKB SKC SKP canary_cell
xcanary1 BL1 BLB1 WLC VDDAR VSS VDD SKA SKB SKC SKP canary_cell
xcanary2 BL2 BLB2 WLC VDDAR VSS VDD SKA SKB SKC SKP canary_cell
xcanary3 BL3 BLB3 WLC VDDAR VSS VDD SKA SKB SKC SKP canary_cell
xcanary4 BL4 BLB4 WLC VDDAR VSS VDD SKA SKB SKC SKP canary_cell
xcanary5 BL5 BLB5 WLC VDDAR VSS VDD SKA SKB SKC SKP canary_cell
xcanary6 BL6 BLB6 WLC VDDAR VSS VDD SKA SKB SKC SKP canary_cell
xcanary7 BL7 BLB7 WLC VDDAR VSS VDD SKA SKB SKC SKP canary_cell
xcanary8 BL8 BLB8 WLC VDDAR VSS VDD SKA SKB SKC SKP canary_cell
xcanary9 BL9 BLB9 WLC VDDAR VSS VDD SKA SKB SKC SKP canary_cell
xcanary10 BL10 BLB10 WLC VDDAR VSS VDD SKA SKB SKC SKP canary_cell
xcanary11 BL11 BLB11 WLC VDDAR VSS VDD SKA SKB SKC SKP canary_cell
xcanary12 BL12 BLB12 WLC VDDAR VSS VDD SKA SKB SKC SKP canary_cell
xcanary13 BL13 BLB13 WLC VDDAR VSS VDD SKA SKB SKC SKP canary_cell
xcanary14 BL14 BLB14 WLC VDDAR VSS VDD SKA SKB SKC SKP canary_cell
xcanary15 BL15 BLB15 WLC VDDAR VSS VDD SKA SKB SKC SKP canary_cell

* WIRE LOADS
* Estimates of the full array's wires, which the drawn array carries in its extracted netlist.
Cbl0 BL0 VSS 15f
Cblb0 BLB0 VSS 15f
Cbl1 BL1 VSS 15f
Cblb1 BLB1 VSS 15f
Cbl2 BL2 VSS 15f
Cblb2 BLB2 VSS 15f
Cbl3 BL3 VSS 15f
Cblb3 BLB3 VSS 15f
Cbl4 BL4 VSS 15f
Cblb4 BLB4 VSS 15f
Cbl5 BL5 VSS 15f
Cblb5 BLB5 VSS 15f
Cbl6 BL6 VSS 15f
Cblb6 BLB6 VSS 15f
Cbl7 BL7 VSS 15f
Cblb7 BLB7 VSS 15f
Cbl8 BL8 VSS 15f
Cblb8 BLB8 VSS 15f
Cbl9 BL9 VSS 15f
Cblb9 BLB9 VSS 15f
Cbl10 BL10 VSS 15f
Cblb10 BLB10 VSS 15f
Cbl11 BL11 VSS 15f
Cblb11 BLB11 VSS 15f
Cbl12 BL12 VSS 15f
Cblb12 BLB12 VSS 15f
Cbl13 BL13 VSS 15f
Cblb13 BLB13 VSS 15f
Cbl14 BL14 VSS 15f
Cblb14 BLB14 VSS 15f
Cbl15 BL15 VSS 15f
Cblb15 BLB15 VSS 15f
Cwl0 WL0 VSS 10f
Cwl1 WL1 VSS 10f
Cwl2 WL2 VSS 10f
Cwl3 WL3 VSS 10f
Cwl4 WL4 VSS 10f
Cwl5 WL5 VSS 10f
Cwl6 WL6 VSS 10f
Cwl7 WL7 VSS 10f
Cwl8 WL8 VSS 10f
Cwl9 WL9 VSS 10f
Cwl10 WL10 VSS 10f
Cwl11 WL11 VSS 10f
Cwl12 WL12 VSS 10f
Cwl13 WL13 VSS 10f
Cwl14 WL14 VSS 10f
Cwl15 WL15 VSS 10f
Cwlc WLC VSS 10f
Cvddar VDDAR VSS 200f

.ends array_reduced
