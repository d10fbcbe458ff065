.subckt array BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ WLC VDDAR VSS VDD SKA SKB SKC SKP

* DATA ROWS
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

xw1b0 BL0 BLB0 WL1 VDDAR VSS bitcell
xw1b1 BL1 BLB1 WL1 VDDAR VSS bitcell
xw1b2 BL2 BLB2 WL1 VDDAR VSS bitcell
xw1b3 BL3 BLB3 WL1 VDDAR VSS bitcell
xw1b4 BL4 BLB4 WL1 VDDAR VSS bitcell
xw1b5 BL5 BLB5 WL1 VDDAR VSS bitcell
xw1b6 BL6 BLB6 WL1 VDDAR VSS bitcell
xw1b7 BL7 BLB7 WL1 VDDAR VSS bitcell
xw1b8 BL8 BLB8 WL1 VDDAR VSS bitcell
xw1b9 BL9 BLB9 WL1 VDDAR VSS bitcell
xw1b10 BL10 BLB10 WL1 VDDAR VSS bitcell
xw1b11 BL11 BLB11 WL1 VDDAR VSS bitcell
xw1b12 BL12 BLB12 WL1 VDDAR VSS bitcell
xw1b13 BL13 BLB13 WL1 VDDAR VSS bitcell
xw1b14 BL14 BLB14 WL1 VDDAR VSS bitcell
xw1b15 BL15 BLB15 WL1 VDDAR VSS bitcell

xw2b0 BL0 BLB0 WL2 VDDAR VSS bitcell
xw2b1 BL1 BLB1 WL2 VDDAR VSS bitcell
xw2b2 BL2 BLB2 WL2 VDDAR VSS bitcell
xw2b3 BL3 BLB3 WL2 VDDAR VSS bitcell
xw2b4 BL4 BLB4 WL2 VDDAR VSS bitcell
xw2b5 BL5 BLB5 WL2 VDDAR VSS bitcell
xw2b6 BL6 BLB6 WL2 VDDAR VSS bitcell
xw2b7 BL7 BLB7 WL2 VDDAR VSS bitcell
xw2b8 BL8 BLB8 WL2 VDDAR VSS bitcell
xw2b9 BL9 BLB9 WL2 VDDAR VSS bitcell
xw2b10 BL10 BLB10 WL2 VDDAR VSS bitcell
xw2b11 BL11 BLB11 WL2 VDDAR VSS bitcell
xw2b12 BL12 BLB12 WL2 VDDAR VSS bitcell
xw2b13 BL13 BLB13 WL2 VDDAR VSS bitcell
xw2b14 BL14 BLB14 WL2 VDDAR VSS bitcell
xw2b15 BL15 BLB15 WL2 VDDAR VSS bitcell

xw3b0 BL0 BLB0 WL3 VDDAR VSS bitcell
xw3b1 BL1 BLB1 WL3 VDDAR VSS bitcell
xw3b2 BL2 BLB2 WL3 VDDAR VSS bitcell
xw3b3 BL3 BLB3 WL3 VDDAR VSS bitcell
xw3b4 BL4 BLB4 WL3 VDDAR VSS bitcell
xw3b5 BL5 BLB5 WL3 VDDAR VSS bitcell
xw3b6 BL6 BLB6 WL3 VDDAR VSS bitcell
xw3b7 BL7 BLB7 WL3 VDDAR VSS bitcell
xw3b8 BL8 BLB8 WL3 VDDAR VSS bitcell
xw3b9 BL9 BLB9 WL3 VDDAR VSS bitcell
xw3b10 BL10 BLB10 WL3 VDDAR VSS bitcell
xw3b11 BL11 BLB11 WL3 VDDAR VSS bitcell
xw3b12 BL12 BLB12 WL3 VDDAR VSS bitcell
xw3b13 BL13 BLB13 WL3 VDDAR VSS bitcell
xw3b14 BL14 BLB14 WL3 VDDAR VSS bitcell
xw3b15 BL15 BLB15 WL3 VDDAR VSS bitcell

xw4b0 BL0 BLB0 WL4 VDDAR VSS bitcell
xw4b1 BL1 BLB1 WL4 VDDAR VSS bitcell
xw4b2 BL2 BLB2 WL4 VDDAR VSS bitcell
xw4b3 BL3 BLB3 WL4 VDDAR VSS bitcell
xw4b4 BL4 BLB4 WL4 VDDAR VSS bitcell
xw4b5 BL5 BLB5 WL4 VDDAR VSS bitcell
xw4b6 BL6 BLB6 WL4 VDDAR VSS bitcell
xw4b7 BL7 BLB7 WL4 VDDAR VSS bitcell
xw4b8 BL8 BLB8 WL4 VDDAR VSS bitcell
xw4b9 BL9 BLB9 WL4 VDDAR VSS bitcell
xw4b10 BL10 BLB10 WL4 VDDAR VSS bitcell
xw4b11 BL11 BLB11 WL4 VDDAR VSS bitcell
xw4b12 BL12 BLB12 WL4 VDDAR VSS bitcell
xw4b13 BL13 BLB13 WL4 VDDAR VSS bitcell
xw4b14 BL14 BLB14 WL4 VDDAR VSS bitcell
xw4b15 BL15 BLB15 WL4 VDDAR VSS bitcell

xw5b0 BL0 BLB0 WL5 VDDAR VSS bitcell
xw5b1 BL1 BLB1 WL5 VDDAR VSS bitcell
xw5b2 BL2 BLB2 WL5 VDDAR VSS bitcell
xw5b3 BL3 BLB3 WL5 VDDAR VSS bitcell
xw5b4 BL4 BLB4 WL5 VDDAR VSS bitcell
xw5b5 BL5 BLB5 WL5 VDDAR VSS bitcell
xw5b6 BL6 BLB6 WL5 VDDAR VSS bitcell
xw5b7 BL7 BLB7 WL5 VDDAR VSS bitcell
xw5b8 BL8 BLB8 WL5 VDDAR VSS bitcell
xw5b9 BL9 BLB9 WL5 VDDAR VSS bitcell
xw5b10 BL10 BLB10 WL5 VDDAR VSS bitcell
xw5b11 BL11 BLB11 WL5 VDDAR VSS bitcell
xw5b12 BL12 BLB12 WL5 VDDAR VSS bitcell
xw5b13 BL13 BLB13 WL5 VDDAR VSS bitcell
xw5b14 BL14 BLB14 WL5 VDDAR VSS bitcell
xw5b15 BL15 BLB15 WL5 VDDAR VSS bitcell

xw6b0 BL0 BLB0 WL6 VDDAR VSS bitcell
xw6b1 BL1 BLB1 WL6 VDDAR VSS bitcell
xw6b2 BL2 BLB2 WL6 VDDAR VSS bitcell
xw6b3 BL3 BLB3 WL6 VDDAR VSS bitcell
xw6b4 BL4 BLB4 WL6 VDDAR VSS bitcell
xw6b5 BL5 BLB5 WL6 VDDAR VSS bitcell
xw6b6 BL6 BLB6 WL6 VDDAR VSS bitcell
xw6b7 BL7 BLB7 WL6 VDDAR VSS bitcell
xw6b8 BL8 BLB8 WL6 VDDAR VSS bitcell
xw6b9 BL9 BLB9 WL6 VDDAR VSS bitcell
xw6b10 BL10 BLB10 WL6 VDDAR VSS bitcell
xw6b11 BL11 BLB11 WL6 VDDAR VSS bitcell
xw6b12 BL12 BLB12 WL6 VDDAR VSS bitcell
xw6b13 BL13 BLB13 WL6 VDDAR VSS bitcell
xw6b14 BL14 BLB14 WL6 VDDAR VSS bitcell
xw6b15 BL15 BLB15 WL6 VDDAR VSS bitcell

xw7b0 BL0 BLB0 WL7 VDDAR VSS bitcell
xw7b1 BL1 BLB1 WL7 VDDAR VSS bitcell
xw7b2 BL2 BLB2 WL7 VDDAR VSS bitcell
xw7b3 BL3 BLB3 WL7 VDDAR VSS bitcell
xw7b4 BL4 BLB4 WL7 VDDAR VSS bitcell
xw7b5 BL5 BLB5 WL7 VDDAR VSS bitcell
xw7b6 BL6 BLB6 WL7 VDDAR VSS bitcell
xw7b7 BL7 BLB7 WL7 VDDAR VSS bitcell
xw7b8 BL8 BLB8 WL7 VDDAR VSS bitcell
xw7b9 BL9 BLB9 WL7 VDDAR VSS bitcell
xw7b10 BL10 BLB10 WL7 VDDAR VSS bitcell
xw7b11 BL11 BLB11 WL7 VDDAR VSS bitcell
xw7b12 BL12 BLB12 WL7 VDDAR VSS bitcell
xw7b13 BL13 BLB13 WL7 VDDAR VSS bitcell
xw7b14 BL14 BLB14 WL7 VDDAR VSS bitcell
xw7b15 BL15 BLB15 WL7 VDDAR VSS bitcell

xw8b0 BL0 BLB0 WL8 VDDAR VSS bitcell
xw8b1 BL1 BLB1 WL8 VDDAR VSS bitcell
xw8b2 BL2 BLB2 WL8 VDDAR VSS bitcell
xw8b3 BL3 BLB3 WL8 VDDAR VSS bitcell
xw8b4 BL4 BLB4 WL8 VDDAR VSS bitcell
xw8b5 BL5 BLB5 WL8 VDDAR VSS bitcell
xw8b6 BL6 BLB6 WL8 VDDAR VSS bitcell
xw8b7 BL7 BLB7 WL8 VDDAR VSS bitcell
xw8b8 BL8 BLB8 WL8 VDDAR VSS bitcell
xw8b9 BL9 BLB9 WL8 VDDAR VSS bitcell
xw8b10 BL10 BLB10 WL8 VDDAR VSS bitcell
xw8b11 BL11 BLB11 WL8 VDDAR VSS bitcell
xw8b12 BL12 BLB12 WL8 VDDAR VSS bitcell
xw8b13 BL13 BLB13 WL8 VDDAR VSS bitcell
xw8b14 BL14 BLB14 WL8 VDDAR VSS bitcell
xw8b15 BL15 BLB15 WL8 VDDAR VSS bitcell

xw9b0 BL0 BLB0 WL9 VDDAR VSS bitcell
xw9b1 BL1 BLB1 WL9 VDDAR VSS bitcell
xw9b2 BL2 BLB2 WL9 VDDAR VSS bitcell
xw9b3 BL3 BLB3 WL9 VDDAR VSS bitcell
xw9b4 BL4 BLB4 WL9 VDDAR VSS bitcell
xw9b5 BL5 BLB5 WL9 VDDAR VSS bitcell
xw9b6 BL6 BLB6 WL9 VDDAR VSS bitcell
xw9b7 BL7 BLB7 WL9 VDDAR VSS bitcell
xw9b8 BL8 BLB8 WL9 VDDAR VSS bitcell
xw9b9 BL9 BLB9 WL9 VDDAR VSS bitcell
xw9b10 BL10 BLB10 WL9 VDDAR VSS bitcell
xw9b11 BL11 BLB11 WL9 VDDAR VSS bitcell
xw9b12 BL12 BLB12 WL9 VDDAR VSS bitcell
xw9b13 BL13 BLB13 WL9 VDDAR VSS bitcell
xw9b14 BL14 BLB14 WL9 VDDAR VSS bitcell
xw9b15 BL15 BLB15 WL9 VDDAR VSS bitcell

xw10b0 BL0 BLB0 WL10 VDDAR VSS bitcell
xw10b1 BL1 BLB1 WL10 VDDAR VSS bitcell
xw10b2 BL2 BLB2 WL10 VDDAR VSS bitcell
xw10b3 BL3 BLB3 WL10 VDDAR VSS bitcell
xw10b4 BL4 BLB4 WL10 VDDAR VSS bitcell
xw10b5 BL5 BLB5 WL10 VDDAR VSS bitcell
xw10b6 BL6 BLB6 WL10 VDDAR VSS bitcell
xw10b7 BL7 BLB7 WL10 VDDAR VSS bitcell
xw10b8 BL8 BLB8 WL10 VDDAR VSS bitcell
xw10b9 BL9 BLB9 WL10 VDDAR VSS bitcell
xw10b10 BL10 BLB10 WL10 VDDAR VSS bitcell
xw10b11 BL11 BLB11 WL10 VDDAR VSS bitcell
xw10b12 BL12 BLB12 WL10 VDDAR VSS bitcell
xw10b13 BL13 BLB13 WL10 VDDAR VSS bitcell
xw10b14 BL14 BLB14 WL10 VDDAR VSS bitcell
xw10b15 BL15 BLB15 WL10 VDDAR VSS bitcell

xw11b0 BL0 BLB0 WL11 VDDAR VSS bitcell
xw11b1 BL1 BLB1 WL11 VDDAR VSS bitcell
xw11b2 BL2 BLB2 WL11 VDDAR VSS bitcell
xw11b3 BL3 BLB3 WL11 VDDAR VSS bitcell
xw11b4 BL4 BLB4 WL11 VDDAR VSS bitcell
xw11b5 BL5 BLB5 WL11 VDDAR VSS bitcell
xw11b6 BL6 BLB6 WL11 VDDAR VSS bitcell
xw11b7 BL7 BLB7 WL11 VDDAR VSS bitcell
xw11b8 BL8 BLB8 WL11 VDDAR VSS bitcell
xw11b9 BL9 BLB9 WL11 VDDAR VSS bitcell
xw11b10 BL10 BLB10 WL11 VDDAR VSS bitcell
xw11b11 BL11 BLB11 WL11 VDDAR VSS bitcell
xw11b12 BL12 BLB12 WL11 VDDAR VSS bitcell
xw11b13 BL13 BLB13 WL11 VDDAR VSS bitcell
xw11b14 BL14 BLB14 WL11 VDDAR VSS bitcell
xw11b15 BL15 BLB15 WL11 VDDAR VSS bitcell

xw12b0 BL0 BLB0 WL12 VDDAR VSS bitcell
xw12b1 BL1 BLB1 WL12 VDDAR VSS bitcell
xw12b2 BL2 BLB2 WL12 VDDAR VSS bitcell
xw12b3 BL3 BLB3 WL12 VDDAR VSS bitcell
xw12b4 BL4 BLB4 WL12 VDDAR VSS bitcell
xw12b5 BL5 BLB5 WL12 VDDAR VSS bitcell
xw12b6 BL6 BLB6 WL12 VDDAR VSS bitcell
xw12b7 BL7 BLB7 WL12 VDDAR VSS bitcell
xw12b8 BL8 BLB8 WL12 VDDAR VSS bitcell
xw12b9 BL9 BLB9 WL12 VDDAR VSS bitcell
xw12b10 BL10 BLB10 WL12 VDDAR VSS bitcell
xw12b11 BL11 BLB11 WL12 VDDAR VSS bitcell
xw12b12 BL12 BLB12 WL12 VDDAR VSS bitcell
xw12b13 BL13 BLB13 WL12 VDDAR VSS bitcell
xw12b14 BL14 BLB14 WL12 VDDAR VSS bitcell
xw12b15 BL15 BLB15 WL12 VDDAR VSS bitcell

xw13b0 BL0 BLB0 WL13 VDDAR VSS bitcell
xw13b1 BL1 BLB1 WL13 VDDAR VSS bitcell
xw13b2 BL2 BLB2 WL13 VDDAR VSS bitcell
xw13b3 BL3 BLB3 WL13 VDDAR VSS bitcell
xw13b4 BL4 BLB4 WL13 VDDAR VSS bitcell
xw13b5 BL5 BLB5 WL13 VDDAR VSS bitcell
xw13b6 BL6 BLB6 WL13 VDDAR VSS bitcell
xw13b7 BL7 BLB7 WL13 VDDAR VSS bitcell
xw13b8 BL8 BLB8 WL13 VDDAR VSS bitcell
xw13b9 BL9 BLB9 WL13 VDDAR VSS bitcell
xw13b10 BL10 BLB10 WL13 VDDAR VSS bitcell
xw13b11 BL11 BLB11 WL13 VDDAR VSS bitcell
xw13b12 BL12 BLB12 WL13 VDDAR VSS bitcell
xw13b13 BL13 BLB13 WL13 VDDAR VSS bitcell
xw13b14 BL14 BLB14 WL13 VDDAR VSS bitcell
xw13b15 BL15 BLB15 WL13 VDDAR VSS bitcell

xw14b0 BL0 BLB0 WL14 VDDAR VSS bitcell
xw14b1 BL1 BLB1 WL14 VDDAR VSS bitcell
xw14b2 BL2 BLB2 WL14 VDDAR VSS bitcell
xw14b3 BL3 BLB3 WL14 VDDAR VSS bitcell
xw14b4 BL4 BLB4 WL14 VDDAR VSS bitcell
xw14b5 BL5 BLB5 WL14 VDDAR VSS bitcell
xw14b6 BL6 BLB6 WL14 VDDAR VSS bitcell
xw14b7 BL7 BLB7 WL14 VDDAR VSS bitcell
xw14b8 BL8 BLB8 WL14 VDDAR VSS bitcell
xw14b9 BL9 BLB9 WL14 VDDAR VSS bitcell
xw14b10 BL10 BLB10 WL14 VDDAR VSS bitcell
xw14b11 BL11 BLB11 WL14 VDDAR VSS bitcell
xw14b12 BL12 BLB12 WL14 VDDAR VSS bitcell
xw14b13 BL13 BLB13 WL14 VDDAR VSS bitcell
xw14b14 BL14 BLB14 WL14 VDDAR VSS bitcell
xw14b15 BL15 BLB15 WL14 VDDAR VSS bitcell

xw15b0 BL0 BLB0 WL15 VDDAR VSS bitcell
xw15b1 BL1 BLB1 WL15 VDDAR VSS bitcell
xw15b2 BL2 BLB2 WL15 VDDAR VSS bitcell
xw15b3 BL3 BLB3 WL15 VDDAR VSS bitcell
xw15b4 BL4 BLB4 WL15 VDDAR VSS bitcell
xw15b5 BL5 BLB5 WL15 VDDAR VSS bitcell
xw15b6 BL6 BLB6 WL15 VDDAR VSS bitcell
xw15b7 BL7 BLB7 WL15 VDDAR VSS bitcell
xw15b8 BL8 BLB8 WL15 VDDAR VSS bitcell
xw15b9 BL9 BLB9 WL15 VDDAR VSS bitcell
xw15b10 BL10 BLB10 WL15 VDDAR VSS bitcell
xw15b11 BL11 BLB11 WL15 VDDAR VSS bitcell
xw15b12 BL12 BLB12 WL15 VDDAR VSS bitcell
xw15b13 BL13 BLB13 WL15 VDDAR VSS bitcell
xw15b14 BL14 BLB14 WL15 VDDAR VSS bitcell
xw15b15 BL15 BLB15 WL15 VDDAR VSS bitcell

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

* DUMMY ROWS
* Below the canary row, between it and word 0, and above word 15; word lines held at VSS.
xdbot_l VDDAR VSS VSS VDDAR VSS bitcell
xdbot_b0 BL0 BLB0 VSS VDDAR VSS bitcell
xdbot_b1 BL1 BLB1 VSS VDDAR VSS bitcell
xdbot_b2 BL2 BLB2 VSS VDDAR VSS bitcell
xdbot_b3 BL3 BLB3 VSS VDDAR VSS bitcell
xdbot_b4 BL4 BLB4 VSS VDDAR VSS bitcell
xdbot_b5 BL5 BLB5 VSS VDDAR VSS bitcell
xdbot_b6 BL6 BLB6 VSS VDDAR VSS bitcell
xdbot_b7 BL7 BLB7 VSS VDDAR VSS bitcell
xdbot_b8 BL8 BLB8 VSS VDDAR VSS bitcell
xdbot_b9 BL9 BLB9 VSS VDDAR VSS bitcell
xdbot_b10 BL10 BLB10 VSS VDDAR VSS bitcell
xdbot_b11 BL11 BLB11 VSS VDDAR VSS bitcell
xdbot_b12 BL12 BLB12 VSS VDDAR VSS bitcell
xdbot_b13 BL13 BLB13 VSS VDDAR VSS bitcell
xdbot_b14 BL14 BLB14 VSS VDDAR VSS bitcell
xdbot_b15 BL15 BLB15 VSS VDDAR VSS bitcell
xdbot_r VDDAR VSS VSS VDDAR VSS bitcell

xdsep_l VDDAR VSS VSS VDDAR VSS bitcell
xdsep_b0 BL0 BLB0 VSS VDDAR VSS bitcell
xdsep_b1 BL1 BLB1 VSS VDDAR VSS bitcell
xdsep_b2 BL2 BLB2 VSS VDDAR VSS bitcell
xdsep_b3 BL3 BLB3 VSS VDDAR VSS bitcell
xdsep_b4 BL4 BLB4 VSS VDDAR VSS bitcell
xdsep_b5 BL5 BLB5 VSS VDDAR VSS bitcell
xdsep_b6 BL6 BLB6 VSS VDDAR VSS bitcell
xdsep_b7 BL7 BLB7 VSS VDDAR VSS bitcell
xdsep_b8 BL8 BLB8 VSS VDDAR VSS bitcell
xdsep_b9 BL9 BLB9 VSS VDDAR VSS bitcell
xdsep_b10 BL10 BLB10 VSS VDDAR VSS bitcell
xdsep_b11 BL11 BLB11 VSS VDDAR VSS bitcell
xdsep_b12 BL12 BLB12 VSS VDDAR VSS bitcell
xdsep_b13 BL13 BLB13 VSS VDDAR VSS bitcell
xdsep_b14 BL14 BLB14 VSS VDDAR VSS bitcell
xdsep_b15 BL15 BLB15 VSS VDDAR VSS bitcell
xdsep_r VDDAR VSS VSS VDDAR VSS bitcell

xdtop_l VDDAR VSS VSS VDDAR VSS bitcell
xdtop_b0 BL0 BLB0 VSS VDDAR VSS bitcell
xdtop_b1 BL1 BLB1 VSS VDDAR VSS bitcell
xdtop_b2 BL2 BLB2 VSS VDDAR VSS bitcell
xdtop_b3 BL3 BLB3 VSS VDDAR VSS bitcell
xdtop_b4 BL4 BLB4 VSS VDDAR VSS bitcell
xdtop_b5 BL5 BLB5 VSS VDDAR VSS bitcell
xdtop_b6 BL6 BLB6 VSS VDDAR VSS bitcell
xdtop_b7 BL7 BLB7 VSS VDDAR VSS bitcell
xdtop_b8 BL8 BLB8 VSS VDDAR VSS bitcell
xdtop_b9 BL9 BLB9 VSS VDDAR VSS bitcell
xdtop_b10 BL10 BLB10 VSS VDDAR VSS bitcell
xdtop_b11 BL11 BLB11 VSS VDDAR VSS bitcell
xdtop_b12 BL12 BLB12 VSS VDDAR VSS bitcell
xdtop_b13 BL13 BLB13 VSS VDDAR VSS bitcell
xdtop_b14 BL14 BLB14 VSS VDDAR VSS bitcell
xdtop_b15 BL15 BLB15 VSS VDDAR VSS bitcell
xdtop_r VDDAR VSS VSS VDDAR VSS bitcell

* DUMMY COLUMNS
* Each side column ties BL to VDDAR and BLB to VSS and shares its row's word line, since the word-line
* poly runs through it.
xdl_w0 VDDAR VSS WL0 VDDAR VSS bitcell
xdr_w0 VDDAR VSS WL0 VDDAR VSS bitcell
xdl_w1 VDDAR VSS WL1 VDDAR VSS bitcell
xdr_w1 VDDAR VSS WL1 VDDAR VSS bitcell
xdl_w2 VDDAR VSS WL2 VDDAR VSS bitcell
xdr_w2 VDDAR VSS WL2 VDDAR VSS bitcell
xdl_w3 VDDAR VSS WL3 VDDAR VSS bitcell
xdr_w3 VDDAR VSS WL3 VDDAR VSS bitcell
xdl_w4 VDDAR VSS WL4 VDDAR VSS bitcell
xdr_w4 VDDAR VSS WL4 VDDAR VSS bitcell
xdl_w5 VDDAR VSS WL5 VDDAR VSS bitcell
xdr_w5 VDDAR VSS WL5 VDDAR VSS bitcell
xdl_w6 VDDAR VSS WL6 VDDAR VSS bitcell
xdr_w6 VDDAR VSS WL6 VDDAR VSS bitcell
xdl_w7 VDDAR VSS WL7 VDDAR VSS bitcell
xdr_w7 VDDAR VSS WL7 VDDAR VSS bitcell
xdl_w8 VDDAR VSS WL8 VDDAR VSS bitcell
xdr_w8 VDDAR VSS WL8 VDDAR VSS bitcell
xdl_w9 VDDAR VSS WL9 VDDAR VSS bitcell
xdr_w9 VDDAR VSS WL9 VDDAR VSS bitcell
xdl_w10 VDDAR VSS WL10 VDDAR VSS bitcell
xdr_w10 VDDAR VSS WL10 VDDAR VSS bitcell
xdl_w11 VDDAR VSS WL11 VDDAR VSS bitcell
xdr_w11 VDDAR VSS WL11 VDDAR VSS bitcell
xdl_w12 VDDAR VSS WL12 VDDAR VSS bitcell
xdr_w12 VDDAR VSS WL12 VDDAR VSS bitcell
xdl_w13 VDDAR VSS WL13 VDDAR VSS bitcell
xdr_w13 VDDAR VSS WL13 VDDAR VSS bitcell
xdl_w14 VDDAR VSS WL14 VDDAR VSS bitcell
xdr_w14 VDDAR VSS WL14 VDDAR VSS bitcell
xdl_w15 VDDAR VSS WL15 VDDAR VSS bitcell
xdr_w15 VDDAR VSS WL15 VDDAR VSS bitcell
xcanary_l VDDAR VSS WLC VDDAR VSS VDD SKA SKB SKC SKP canary_cell
xcanary_r VDDAR VSS WLC VDDAR VSS VDD SKA SKB SKC SKP canary_cell

.ends array
