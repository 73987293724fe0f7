* ==============================================================================
* code_lines.sp -- DAC code lines held at one static code
* ==============================================================================

* code is set by the deck, clipped to the DAC's ten bits
.param code    = 512
.param code_in = {min(max(floor(code + 0.5), 0), 1023)}

* thermometer lines, t(k) set from code 32*(k+1) up
VT0   lt0   0 {vccd*min(max(floor(code_in/32) - 0, 0), 1)}
VT1   lt1   0 {vccd*min(max(floor(code_in/32) - 1, 0), 1)}
VT2   lt2   0 {vccd*min(max(floor(code_in/32) - 2, 0), 1)}
VT3   lt3   0 {vccd*min(max(floor(code_in/32) - 3, 0), 1)}
VT4   lt4   0 {vccd*min(max(floor(code_in/32) - 4, 0), 1)}
VT5   lt5   0 {vccd*min(max(floor(code_in/32) - 5, 0), 1)}
VT6   lt6   0 {vccd*min(max(floor(code_in/32) - 6, 0), 1)}
VT7   lt7   0 {vccd*min(max(floor(code_in/32) - 7, 0), 1)}
VT8   lt8   0 {vccd*min(max(floor(code_in/32) - 8, 0), 1)}
VT9   lt9   0 {vccd*min(max(floor(code_in/32) - 9, 0), 1)}
VT10  lt10  0 {vccd*min(max(floor(code_in/32) - 10, 0), 1)}
VT11  lt11  0 {vccd*min(max(floor(code_in/32) - 11, 0), 1)}
VT12  lt12  0 {vccd*min(max(floor(code_in/32) - 12, 0), 1)}
VT13  lt13  0 {vccd*min(max(floor(code_in/32) - 13, 0), 1)}
VT14  lt14  0 {vccd*min(max(floor(code_in/32) - 14, 0), 1)}
VT15  lt15  0 {vccd*min(max(floor(code_in/32) - 15, 0), 1)}
VT16  lt16  0 {vccd*min(max(floor(code_in/32) - 16, 0), 1)}
VT17  lt17  0 {vccd*min(max(floor(code_in/32) - 17, 0), 1)}
VT18  lt18  0 {vccd*min(max(floor(code_in/32) - 18, 0), 1)}
VT19  lt19  0 {vccd*min(max(floor(code_in/32) - 19, 0), 1)}
VT20  lt20  0 {vccd*min(max(floor(code_in/32) - 20, 0), 1)}
VT21  lt21  0 {vccd*min(max(floor(code_in/32) - 21, 0), 1)}
VT22  lt22  0 {vccd*min(max(floor(code_in/32) - 22, 0), 1)}
VT23  lt23  0 {vccd*min(max(floor(code_in/32) - 23, 0), 1)}
VT24  lt24  0 {vccd*min(max(floor(code_in/32) - 24, 0), 1)}
VT25  lt25  0 {vccd*min(max(floor(code_in/32) - 25, 0), 1)}
VT26  lt26  0 {vccd*min(max(floor(code_in/32) - 26, 0), 1)}
VT27  lt27  0 {vccd*min(max(floor(code_in/32) - 27, 0), 1)}
VT28  lt28  0 {vccd*min(max(floor(code_in/32) - 28, 0), 1)}
VT29  lt29  0 {vccd*min(max(floor(code_in/32) - 29, 0), 1)}
VT30  lt30  0 {vccd*min(max(floor(code_in/32) - 30, 0), 1)}

* binary lines, b0 the least significant
VB0   lb0   0 {vccd*(floor(code_in/1) - 2*floor(code_in/2))}
VB1   lb1   0 {vccd*(floor(code_in/2) - 2*floor(code_in/4))}
VB2   lb2   0 {vccd*(floor(code_in/4) - 2*floor(code_in/8))}
VB3   lb3   0 {vccd*(floor(code_in/8) - 2*floor(code_in/16))}
VB4   lb4   0 {vccd*(floor(code_in/16) - 2*floor(code_in/32))}

* logic driver of 500 ohm on each line
RDT0   lt0   t0   500
RDT1   lt1   t1   500
RDT2   lt2   t2   500
RDT3   lt3   t3   500
RDT4   lt4   t4   500
RDT5   lt5   t5   500
RDT6   lt6   t6   500
RDT7   lt7   t7   500
RDT8   lt8   t8   500
RDT9   lt9   t9   500
RDT10  lt10  t10  500
RDT11  lt11  t11  500
RDT12  lt12  t12  500
RDT13  lt13  t13  500
RDT14  lt14  t14  500
RDT15  lt15  t15  500
RDT16  lt16  t16  500
RDT17  lt17  t17  500
RDT18  lt18  t18  500
RDT19  lt19  t19  500
RDT20  lt20  t20  500
RDT21  lt21  t21  500
RDT22  lt22  t22  500
RDT23  lt23  t23  500
RDT24  lt24  t24  500
RDT25  lt25  t25  500
RDT26  lt26  t26  500
RDT27  lt27  t27  500
RDT28  lt28  t28  500
RDT29  lt29  t29  500
RDT30  lt30  t30  500
RDB0   lb0   b0   500
RDB1   lb1   b1   500
RDB2   lb2   b2   500
RDB3   lb3   b3   500
RDB4   lb4   b4   500
