amux4 input-referred noise at 100 kHz, source and switch path included

.include netlist/amux4.spice

xdut ain0 ain1 ain2 ain3 sel0 sel1 sel2 sel3 ibias out vdd 0 amux4

* SUPPLY AND BENCH CURRENT
vdd vdd 0 {vdd}
iib vdd ibias 10u

* SOURCES
vsrc0 src0 0 0.2
vsrc1 src1 0 dc 0.4 ac 1
vsrc2 src2 0 0.6
vsrc3 src3 0 0.4
rsrc0 src0 ain0 1k
rsrc1 src1 ain1 1k
rsrc2 src2 ain2 1k
rsrc3 src3 ain3 1k

* ADC SAMPLING LOAD
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 mf=1 m=1

* SELECTS
vsel0 sel0 0 0
vsel1 sel1 0 {vdd}
vsel2 sel2 0 0
vsel3 sel3 0 0

.control
noise v(out) vsrc1 lin 1 100k 100k
setplot noise1
let vn_nv = inoise_spectrum * 1e9
echo "vn_nv = $&vn_nv"
.endc

.end
