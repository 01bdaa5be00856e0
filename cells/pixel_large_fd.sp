.subckt pixel_large_fd pg col tx rst_b rs vrd vdd vss
Xtg fd tx pg vss pixel_tg
Xsense fd col rst_b rs vrd vdd vss pixel_large_fd_sense
.ends pixel_large_fd
