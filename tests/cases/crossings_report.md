# Crossings

Test input of tests/test_mismatch.py, in the form that trim/crossings.py writes.

## 1 Pairings

The worst figures of each pairing are taken over its six points.

| Pairing | Process, res, cap | Trimset | Code | V_TH,HIGH code 0 (V) | Step (mV) | Worst V_TH,HIGH (V) | Worst V_TH,LOW (V) | Least H (V) | Verdict | Search run |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_typ | tt, typ, typ | 0 | -1 | 2.735 | 36.5 | 2.739 | 2.128 | 0.437 | met | build/trim/regard/tt/x |
| ss_bcs | ss, bcs, bcs | 6 | none | 3.105 | 40.0 | - | - | - | failed, no code: no bracket | build/trim/pairings/ss_bcs/x |
| ff_wcs | ff, wcs, wcs | 8 | none | 2.439 | 32.5 | - | - | - | failed, no code: no bracket | build/trim/regard_crossings/ff_cold_wcs/x |

## 2 Points

Every point of every pairing that has a code is listed with the run that gave it.
