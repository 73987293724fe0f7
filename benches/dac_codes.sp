* ==============================================================================
* dac_codes.sp -- code lines counting up one code a slot
* ==============================================================================

* Codes change 1 ns after each slot boundary, so the level at a boundary is
* the settled level of the code before it.
.param slot = 40n
.csparam slot_s = {slot}
.csparam stop_s = {1025*slot}

VT0  lt0  0 PULSE(0 {vccd} {32*slot+1n} 1n 1n 1 2)
VT1  lt1  0 PULSE(0 {vccd} {64*slot+1n} 1n 1n 1 2)
VT2  lt2  0 PULSE(0 {vccd} {96*slot+1n} 1n 1n 1 2)
VT3  lt3  0 PULSE(0 {vccd} {128*slot+1n} 1n 1n 1 2)
VT4  lt4  0 PULSE(0 {vccd} {160*slot+1n} 1n 1n 1 2)
VT5  lt5  0 PULSE(0 {vccd} {192*slot+1n} 1n 1n 1 2)
VT6  lt6  0 PULSE(0 {vccd} {224*slot+1n} 1n 1n 1 2)
VT7  lt7  0 PULSE(0 {vccd} {256*slot+1n} 1n 1n 1 2)
VT8  lt8  0 PULSE(0 {vccd} {288*slot+1n} 1n 1n 1 2)
VT9  lt9  0 PULSE(0 {vccd} {320*slot+1n} 1n 1n 1 2)
VT10 lt10 0 PULSE(0 {vccd} {352*slot+1n} 1n 1n 1 2)
VT11 lt11 0 PULSE(0 {vccd} {384*slot+1n} 1n 1n 1 2)
VT12 lt12 0 PULSE(0 {vccd} {416*slot+1n} 1n 1n 1 2)
VT13 lt13 0 PULSE(0 {vccd} {448*slot+1n} 1n 1n 1 2)
VT14 lt14 0 PULSE(0 {vccd} {480*slot+1n} 1n 1n 1 2)
VT15 lt15 0 PULSE(0 {vccd} {512*slot+1n} 1n 1n 1 2)
VT16 lt16 0 PULSE(0 {vccd} {544*slot+1n} 1n 1n 1 2)
VT17 lt17 0 PULSE(0 {vccd} {576*slot+1n} 1n 1n 1 2)
VT18 lt18 0 PULSE(0 {vccd} {608*slot+1n} 1n 1n 1 2)
VT19 lt19 0 PULSE(0 {vccd} {640*slot+1n} 1n 1n 1 2)
VT20 lt20 0 PULSE(0 {vccd} {672*slot+1n} 1n 1n 1 2)
VT21 lt21 0 PULSE(0 {vccd} {704*slot+1n} 1n 1n 1 2)
VT22 lt22 0 PULSE(0 {vccd} {736*slot+1n} 1n 1n 1 2)
VT23 lt23 0 PULSE(0 {vccd} {768*slot+1n} 1n 1n 1 2)
VT24 lt24 0 PULSE(0 {vccd} {800*slot+1n} 1n 1n 1 2)
VT25 lt25 0 PULSE(0 {vccd} {832*slot+1n} 1n 1n 1 2)
VT26 lt26 0 PULSE(0 {vccd} {864*slot+1n} 1n 1n 1 2)
VT27 lt27 0 PULSE(0 {vccd} {896*slot+1n} 1n 1n 1 2)
VT28 lt28 0 PULSE(0 {vccd} {928*slot+1n} 1n 1n 1 2)
VT29 lt29 0 PULSE(0 {vccd} {960*slot+1n} 1n 1n 1 2)
VT30 lt30 0 PULSE(0 {vccd} {992*slot+1n} 1n 1n 1 2)

VB0  lb0  0 PULSE(0 {vccd} {1*slot+1n} 1n 1n {1*slot-1n} {2*slot})
VB1  lb1  0 PULSE(0 {vccd} {2*slot+1n} 1n 1n {2*slot-1n} {4*slot})
VB2  lb2  0 PULSE(0 {vccd} {4*slot+1n} 1n 1n {4*slot-1n} {8*slot})
VB3  lb3  0 PULSE(0 {vccd} {8*slot+1n} 1n 1n {8*slot-1n} {16*slot})
VB4  lb4  0 PULSE(0 {vccd} {16*slot+1n} 1n 1n {16*slot-1n} {32*slot})
