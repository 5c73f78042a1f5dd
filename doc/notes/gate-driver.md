# Gate driver margin and bootstrap factor

The gate driver first had 20 degrees of margin. It drives the diode copy of the string and, through the tap tree, the string gate, with only 1 pF of Miller capacitance and no nulling resistor. It now has 3.2 pF with 75 kohm in series, for at least 71 degrees over the three corners. Its tail was also in triode (54 mV) behind a 20/1 input pair, and a 160/1 pair in weak inversion with a lower-density mirror leaves 0.1 V.

With beta = 0.6 the weak-inversion string at the highest setting was over-bootstrapped, and 100 nA gave only 91 mV of tia - iin against 120 mV. beta is 0.43, set by R2 / R1 = 3 / 7, and the 100 nA point now lies within 10% of I R at tt, ss and ff while THD at the lowest setting stays near -50 dBc.

The ladder mirror first gave 1.17 uA in place of 1 uA because of its drain voltage, so R at the lowest setting came out low and the fine steps ran unevenly. The mirror is 1.72 um wide and the ladder segments were scaled again.

A pfet_01v8_lvt of W 2.1 with nf 5 stopped ngspice with "could not find a valid modelname". A 0.42 um finger lies on the edge of a model bin, so 0.5 um fingers are used.

The figures come from the schematic, in gain-control testbenches run outside CI with ideal bias sources.
