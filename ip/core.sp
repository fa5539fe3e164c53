* ==================================================================================================
* core.sp: analog core: filter, bias, references, VB buffers
* ==================================================================================================
* VB_I and VB_Q: a buffer and a reference each. One shared VB or reference puts each path's 110 uA of
* resistor current into both paths alike, which is an image.
* Decks .include ip/cint1.sp (or list cint1 with its layout), ip/cint2.sp, ip/cint3.sp, ip/filter.sp and
* this file; the leaf cells come from the library.
*
* ports: inI inQ outI outQ (signal) vbi vbq (the path VBs) ibias (10 uA from vdd)
*        en enb (power-down, from kit cells, no clock) pre preb (precharge)

.subckt gdcore vdd vss inI inQ outI outQ vbi vbq ibias en enb pre preb
XBIAS ibias en enb vbn vbp vcn vcp vdd vss bias                       ; 10 uA -> vbn vbp vcn vcp
XREFI refi pre en vdd vss vbref                                      ; VDD/2, filtered, bypassed while pre
XREFQ refq pre en vdd vss vbref                                      ; a reference of its own for VB_Q
XVBI  refi vbi en enb vbn vbp vdd vss vbbuf                            ; VB_I: returns the I path's resistors
XVBQ  refq vbq en enb vbn vbp vdd vss vbbuf                            ; VB_Q: returns the Q path's resistors
XFLT  inI inQ outI outQ vbi vbq pre preb en enb vbn vbp vcn vcp vdd vss filter
Cw_vbi vbi vss 200f                                                   ; est. wire: VB_I rail across the filter
Cw_vbq vbq vss 200f                                                   ; est. wire: VB_Q rail across the filter
Cw_vbn vbn vss 100f                                                   ; est. wire: bias lines to 16 CFOAs
Cw_vbp vbp vss 100f                                                   ; est. wire
Cw_vcn vcn vss 100f                                                   ; est. wire
Cw_vcp vcp vss 100f                                                   ; est. wire
.ends gdcore
