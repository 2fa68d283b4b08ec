45 ohm lossless line, open at 1 ns, stepped through 50 ohm
Vrise srcr 0 pulse(0 1.2 100p 30p 30p 5n 10n)
Rrise srcr padr 50
Trise padr 0 farr 0 z0=45 td=1n
Rfarr farr 0 1g
Vfall srcf 0 pulse(1.2 0 100p 30p 30p 5n 10n)
Rfall srcf padf 50
Tfall padf 0 farf 0 z0=45 td=1n
Rfarf farf 0 1g
.control
set wr_singlescale
set wr_vecnames
tran 5p 1n 0 5p
wrdata measure_tline_rise.txt v(srcr) v(padr)
wrdata measure_tline_fall.txt v(srcf) v(padf)
.endc
.end
