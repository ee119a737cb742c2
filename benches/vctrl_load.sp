odilc control voltage load: pump output, parked DAC switch and comparator inputs
* Everything on vctrl except the filter and the varactor gates, biased as in lock: pump on
* and idle, DAC at code 32 with its park switch open, comparator enabled.

.param vctrl_v=0.85 pump_code=7

vdd vdd 0 {vdd}
ven en 0 {vdd}
voff off 0 0
vhigh high 0 {vdd}
vpump3 pump3 0 {vdd*(floor(pump_code/8)>0)}
vpump2 pump2 0 {vdd*(floor(pump_code/4)-2*floor(pump_code/8)>0)}
vpump1 pump1 0 {vdd*(floor(pump_code/2)-2*floor(pump_code/4)>0)}
vpump0 pump0 0 {vdd*(pump_code-2*floor(pump_code/2)>0)}
vin vctrl 0 dc {vctrl_v} ac 1

xbias vdd 0 en ib_cp ib_vco ib_div ib_bufi ib_bufq vrbias
xcp vdd 0 off high off high pump3 pump2 pump1 pump0 en ib_cp vctrl cp
xdac vdd 0 high off off off off off off vctrl dac_out dac
xcmp vdd 0 vctrl dac_out en above below wincmp
cw_vctrl vctrl 0 30f
cw_dac dac_out 0 10f

* bias outputs of the other blocks, loaded as diodes
xlvco ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1
xldiv ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5
xlbufi ib_bufi ib_bufi 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5
xlbufq ib_bufq ib_bufq 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5

.control
set num_threads=1
option numdgt=9
ac lin 1 10meg 10meg
let c = imag(-i(vin))/(2*pi*10e6)
let c_load_pf = c*1e12
if c_load_pf <= 0
  echo vctrl_load: no capacitance found
  quit 1
end
echo c_load_pf = $&c_load_pf
quit 0
.endc
.end
