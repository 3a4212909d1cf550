amux4 model: output noise spectrum of the channel and buffer over the signal range

.include netlist/amux4.spice
.include bench/conditions.spice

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
xload out 0 sampling_load

* SELECTS
vsel0 drive0 0 0
xseldrive0 drive0 sel0 select_driver
vsel1 drive1 0 {vdd}
xseldrive1 drive1 sel1 select_driver
vsel2 drive2 0 0
xseldrive2 drive2 sel2 select_driver
vsel3 drive3 0 0
xseldrive3 drive3 sel3 select_driver

.control
foreach vin @INPUTS@
  alter vsrc1 dc = $vin
  noise v(out) vsrc1 dec 10 1 1g
  setplot noise1
  wrdata noise_{$vin}.txt onoise_spectrum
  echo "noise vin=$vin"
  destroy all
end
.endc

.end
