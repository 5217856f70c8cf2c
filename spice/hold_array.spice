* hold_array: 17 hold cells on mirror-ordered buses (outp, inn, inp, outn)

.subckt hold_array vdd vss inp inn outp outn
+ seln0 seln_b0 sels0 sels_b0 clr0 clr_b0
+ seln1 seln_b1 sels1 sels_b1 clr1 clr_b1
+ seln2 seln_b2 sels2 sels_b2 clr2 clr_b2
+ seln3 seln_b3 sels3 sels_b3 clr3 clr_b3
+ seln4 seln_b4 sels4 sels_b4 clr4 clr_b4
+ seln5 seln_b5 sels5 sels_b5 clr5 clr_b5
+ seln6 seln_b6 sels6 sels_b6 clr6 clr_b6
+ seln7 seln_b7 sels7 sels_b7 clr7 clr_b7
+ seln8 seln_b8 sels8 sels_b8 clr8 clr_b8
+ seln9 seln_b9 sels9 sels_b9 clr9 clr_b9
+ seln10 seln_b10 sels10 sels_b10 clr10 clr_b10
+ seln11 seln_b11 sels11 sels_b11 clr11 clr_b11
+ seln12 seln_b12 sels12 sels_b12 clr12 clr_b12
+ seln13 seln_b13 sels13 sels_b13 clr13 clr_b13
+ seln14 seln_b14 sels14 sels_b14 clr14 clr_b14
+ seln15 seln_b15 sels15 sels_b15 clr15 clr_b15
+ seln16 seln_b16 sels16 sels_b16 clr16 clr_b16

* cells
xc0 vdd vss inp inn outp outn seln0 seln_b0 sels0 sels_b0 clr0 clr_b0 hold_cell
xc1 vdd vss inp inn outp outn seln1 seln_b1 sels1 sels_b1 clr1 clr_b1 hold_cell
xc2 vdd vss inp inn outp outn seln2 seln_b2 sels2 sels_b2 clr2 clr_b2 hold_cell
xc3 vdd vss inp inn outp outn seln3 seln_b3 sels3 sels_b3 clr3 clr_b3 hold_cell
xc4 vdd vss inp inn outp outn seln4 seln_b4 sels4 sels_b4 clr4 clr_b4 hold_cell
xc5 vdd vss inp inn outp outn seln5 seln_b5 sels5 sels_b5 clr5 clr_b5 hold_cell
xc6 vdd vss inp inn outp outn seln6 seln_b6 sels6 sels_b6 clr6 clr_b6 hold_cell
xc7 vdd vss inp inn outp outn seln7 seln_b7 sels7 sels_b7 clr7 clr_b7 hold_cell
xc8 vdd vss inp inn outp outn seln8 seln_b8 sels8 sels_b8 clr8 clr_b8 hold_cell
xc9 vdd vss inp inn outp outn seln9 seln_b9 sels9 sels_b9 clr9 clr_b9 hold_cell
xc10 vdd vss inp inn outp outn seln10 seln_b10 sels10 sels_b10 clr10 clr_b10 hold_cell
xc11 vdd vss inp inn outp outn seln11 seln_b11 sels11 sels_b11 clr11 clr_b11 hold_cell
xc12 vdd vss inp inn outp outn seln12 seln_b12 sels12 sels_b12 clr12 clr_b12 hold_cell
xc13 vdd vss inp inn outp outn seln13 seln_b13 sels13 sels_b13 clr13 clr_b13 hold_cell
xc14 vdd vss inp inn outp outn seln14 seln_b14 sels14 sels_b14 clr14 clr_b14 hold_cell
xc15 vdd vss inp inn outp outn seln15 seln_b15 sels15 sels_b15 clr15 clr_b15 hold_cell
xc16 vdd vss inp inn outp outn seln16 seln_b16 sels16 sels_b16 clr16 clr_b16 hold_cell

.ends hold_array
