.subckt pixel pg col tx rst_b rs vrd vdd vss
Xtg fd tx pg vss pixel_tg
Xsense fd col rst_b rs vrd vdd vss pixel_sense
.ends pixel
