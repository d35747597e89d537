Trim reach at process and resistor crossings
============================================

1 Failure
---------

The locked corners pair ss with wcs passives and ff with bcs passives, and there the trim
codes found are -1, +1 and -2 (make trim). Scratch runs of the thresholds deck at 27 C,
3.3 V and code 0 at the crossings gave an untrimmed V_TH,HIGH of 2.439 V with ff and wcs
resistors and 3.105 V with ss and bcs resistors. Both lie about 330 mV from the 2.78 V
target, while codes -8..+7 reach about -300 and +260 mV, so a die at either crossing could
not be trimmed. This failure is open.

2 Cause
-------

The release current is the input NMOS trip voltage over the rhigh resistance below det, so
it moves with the absolute rhigh sheet resistance (1020 to 1700 ohm/sq against 1360). The
detector PMOS passes that current at an overdrive of about 0.8 V, and its source-gate voltage
moves by half the overdrive times the relative change, about 100 mV, or 135 mV of V_TH,HIGH
after the bias string's ratio. The fast and slow transistors add their own 60-70 mV in the
same direction at these crossings. The overdrive is large on purpose, because it gives the
positive coefficient that cancels the bias diode's.

3 Way forward
-------------

The corners' closure must lower the release current's dependence on the absolute rhigh
value, for example by deriving the detector's gate drive partly from an rhigh element, or
widen the trim reach with a longer segment, and record the crossings as rows.
