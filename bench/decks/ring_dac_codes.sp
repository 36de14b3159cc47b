ring_dac_codes: dac current at every code into the master rail held at its lock level
.include header.spice
.include cells.spice

* the rail level at the 3.5 ghz code of each corner, from the ring deck
.param railhold={0.434 + 0.44*max(rfactor-1, 0) - 0.27*max(1-rfactor, 0)}

* static code bits in units of vdd, each through 1 kohm as in the ring deck
Vsupply vdd 0 {vdd}
Vb0 bit0 0 0
Vb1 bit1 0 0
Vb2 bit2 0 0
Vb3 bit3 0 0
Vb4 bit4 0 0
Vb5 bit5 0 0
Vb6 bit6 0 0
Vb7 bit7 0 0
Vb8 bit8 0 0
Vb9 bit9 0 0
Rb0 bit0 code0 1k
Rb1 bit1 code1 1k
Rb2 bit2 code2 1k
Rb3 bit3 code3 1k
Rb4 bit4 code4 1k
Rb5 bit5 code5 1k
Rb6 bit6 code6 1k
Rb7 bit7 code7 1k
Rb8 bit8 code8 1k
Rb9 bit9 code9 1k

* the master ring's place taken by a fixed load, so that each step is the sources' own
Vload master 0 {railhold}
XC code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 master vbn vdd 0 ring_dac_core

.control
set numdgt=10
* with the rail held, every source drives it on its own: the thermometer units follow bits 9:5
* alone and each binary source follows its own bit. the current at code 32 k + n is therefore the
* current at code 32 k plus the binary sources of n, so operating points at codes 32 k and at
* codes 1, 2, 4, 8 and 16 give the current at all 1024 codes (bench/dac_codes.py). a transient
* through the codes stopped with too small a step where many bits switch, and a dc sweep needed
* gmin stepping at most codes
op
let value = v(vdd)
set vsupply = "$&value"
let ring_dac_current_ua_0 = i(Vload)*1e6
print ring_dac_current_ua_0
foreach bit 0 1 2 3 4
  alter vb$bit = $vsupply
  op
  let code = 2^$bit
  set code = "$&code"
  let ring_dac_current_ua_$code = i(Vload)*1e6
  print ring_dac_current_ua_$code
  alter vb$bit = 0
end

foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let rest = $k
  foreach bit 5 6 7 8 9
    let level = $vsupply*(rest - 2*floor(rest/2))
    alter vb$bit = $&level
    let rest = floor(rest/2)
  end
  op
  let code = 32*$k
  set code = "$&code"
  let ring_dac_current_ua_$code = i(Vload)*1e6
  print ring_dac_current_ua_$code
end
.endc
.end
