dac block bench: transfer, INL and DNL, output resistance, park switch
.include /work/main/build/work/headers/tt.spice
.include /work/main/build/netlist/dac.spice

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* code bits from one swept select voltage (code + 0.25)
Vsel sel 0 32.25
B5 code5 0 V = {vdd} * (floor(V(sel)/32) - 2*floor(V(sel)/64))
B4 code4 0 V = {vdd} * (floor(V(sel)/16) - 2*floor(V(sel)/32))
B3 code3 0 V = {vdd} * (floor(V(sel)/8) - 2*floor(V(sel)/16))
B2 code2 0 V = {vdd} * (floor(V(sel)/4) - 2*floor(V(sel)/8))
B1 code1 0 V = {vdd} * (floor(V(sel)/2) - 2*floor(V(sel)/4))
B0 code0 0 V = {vdd} * (floor(V(sel)/1) - 2*floor(V(sel)/2))

Vpark park 0 0
Vx vctrl 0 DC 0.85 AC 1
Itest out 0 0

Xdut vdd vss code5 code4 code3 code2 code1 code0 park vctrl out dac

.control
set num_threads=1
setplot const
let bad = 0
let supply = 0
let inl_max = 999
let dnl_max = 999
let centre_error_lsb = 999
let r_out_kohm = -1
let r_tg_045 = -1
let r_tg_085 = -1
let r_tg_125 = -1
let leak_a = 1
let leak_b = 1
let leak_c = 1
let c_off_ff = -1

* transfer over every code, park open
dc Vsel 0.25 63.25 1
let const.supply = mean(v(vdd))
let vo = v(out)
let lsb = const.supply / 64
let code = floor(v(sel))
let v_code0 = vo[0]
let v_code1 = vo[1]
let v_code31 = vo[31]
let v_code32 = vo[32]
let v_code33 = vo[33]
let v_code63 = vo[63]
print v_code0 v_code1 v_code31 v_code32 v_code33 v_code63
let lsb_fit = (vo[63] - vo[0]) / 63
let inl = (vo - vo[0] - code * lsb_fit) / lsb_fit
let dnl = (vo[1,63] - vo[0,62]) / lsb_fit - 1
let const.inl_max = vecmax(abs(inl))
let const.dnl_max = vecmax(abs(dnl))
let lsb_mv = lsb_fit * 1000
let const.centre_error_lsb = (vo[32] - const.supply / 2) / lsb
let gain_error_pct = 100 * (lsb_fit / lsb - 1)
let i_ladder_max_ua = vecmax(abs(i(Vdd))) * 1e6
let i_ladder_code32_ua = abs(i(Vdd)[32]) * 1e6
print lsb_mv inl_max dnl_max centre_error_lsb gain_error_pct i_ladder_max_ua i_ladder_code32_ua
if inl_max > 0.5 | dnl_max > 0.5 | abs(centre_error_lsb) > 0.5
  echo "error: DAC linearity or centre out of range"
  let const.bad = const.bad + 1
end
wrdata build/work/refdac/dac_wave.txt v(out) i(Vdd)

* output resistance at code 32
alter Vsel dc = 32.25
dc Itest 0 1u 1u
let const.r_out_kohm = (v(out)[0] - v(out)[1]) / 1u / 1000
print r_out_kohm
if r_out_kohm < 7 | r_out_kohm > 13
  echo "error: DAC output resistance out of range"
  let const.bad = const.bad + 1
end

* park switch on-resistance across the window, code two LSB above vctrl
alter Vpark dc = {vdd}
alter Vx dc = 0.45
alter Vsel dc = 18.25
op
let const.r_tg_045 = (v(out) - v(vctrl)) / i(Vx)
alter Vx dc = 0.85
alter Vsel dc = 32.25
op
let const.r_tg_085 = (v(out) - v(vctrl)) / i(Vx)
alter Vx dc = 1.25
alter Vsel dc = 46.25
op
let const.r_tg_125 = (v(out) - v(vctrl)) / i(Vx)
print r_tg_045 r_tg_085 r_tg_125
if r_tg_045 < 0 | r_tg_045 > 3k | r_tg_085 < 0 | r_tg_085 > 3k | r_tg_125 < 0 | r_tg_125 > 3k
  echo "error: park switch on-resistance out of range"
  let const.bad = const.bad + 1
end

* park switch leakage when open, extreme codes against the window ends
alter Vpark dc = 0
alter Vx dc = 0.45
alter Vsel dc = 63.25
op
let const.leak_a = abs(i(Vx))
alter Vx dc = 1.25
alter Vsel dc = 0.25
op
let const.leak_b = abs(i(Vx))
alter Vx dc = 0.85
alter Vsel dc = 0.25
op
let const.leak_c = abs(i(Vx))
let leak_pa = leak_a * 1e12
if leak_b * 1e12 > leak_pa
  let leak_pa = leak_b * 1e12
end
if leak_c * 1e12 > leak_pa
  let leak_pa = leak_c * 1e12
end
print leak_a leak_b leak_c leak_pa
if leak_pa > 1000
  echo "error: park switch leaks over 1 nA"
  let const.bad = const.bad + 1
end

* capacitance the open switch adds to vctrl
alter Vsel dc = 32.25
ac lin 1 1meg 1meg
let const.c_off_ff = abs(imag(i(Vx))) / (2 * pi * 1e6) * 1e15
print c_off_ff

if const.bad > 0
  echo "dac bench: checks failed"
  quit 1
end
echo "dac bench: all checks passed"
quit 0
.endc
.end
