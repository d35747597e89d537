Trim reach at process and resistor crossings
============================================

1 Failure
---------

The first circuit held a trim unit of 45 um of rppd below sense (23 kOhm) under an upper
string of 1800 um, about 37 mV of V_TH,HIGH a step. The locked corners pair ss with wcs
passives and ff with bcs passives, and there the codes found were -1, +1 and -2. Scratch
runs of the thresholds deck at 27 C, 3.3 V and code 0 at the other pairings gave an
untrimmed V_TH,HIGH of 2.439 V with ff and wcs resistors and 3.105 V with ss and bcs
resistors. Both lie about 330 mV from the 2.78 V target, while codes -8..+7 reached about
-300 and +260 mV, so a die at either pairing could not be trimmed.

2 Cause
-------

The release current is the input NMOS trip voltage over the rhigh resistance below det, so
it moves with the absolute rhigh sheet resistance (1020 to 1700 ohm/sq against 1360). The
detector PMOS passes that current at an overdrive of about 0.8 V, and its source-gate voltage
moves by half the overdrive times the relative change, about 100 mV, or 135 mV of V_TH,HIGH
after the bias string's ratio. The fast and slow transistors add their own 190 mV in the
same direction at these pairings. The overdrive is large on purpose, because it gives the
positive coefficient that cancels the bias diode's.

A step removes one unit u from the string below sense, and moves the release by the
detector's source-gate voltage times u over the upper string. It is therefore the same
for every code, and smallest where that voltage is lowest (ff with wcs resistors).

3 Fix
-----

The string is now drawn in one unit bar of 65 um (33 kOhm). The upper string holds 28
bars, the lower string two fixed bars and the 15 bars of the segment, so the string's
resistance at code 0 is unchanged and code 0 stays at the centre of the spread. A step is
now 47 mV at ff with wcs resistors, 52 mV at tt and 60 mV at ss with bcs resistors
(scratch runs of the thresholds deck at 27 C, schematic), and 15 steps span 0.70 to 0.90 V
against the 0.67 V spread. The codes that the scratch sweep found run from -7 (ff, wcs) to
+6 (ss, bcs), and the three locked corners take -1, +1 and -1. The crossings record
(make crossings) holds the codes that the trim search finds at each pairing and the
thresholds at -40, 27 and 125 C.
