# Trim record

Written by `make trim` (trim/search.py --all) on 2026-12-24 22:43 UTC. Binary search at 27 C: 100 us rises from 0 to 2.78 V, each judged at the ramp's end; the code is the lowest that releases while the code below does not. V_TH,HIGH is VDD at the first release on a 100 us rise to 3.3 V. trim/codes.spice holds the codes.

| Corner | Trimset | Code | trim3..0 | V_TH,HIGH code 0 (V) | V_TH,HIGH trimmed (V) | Rises | Run |
|---|---|---|---|---|---|---|---|
| tt | 0 | -1 | 1111 | 2.726 | 2.780 | 4 | build/trim/tt/spec/trim/tt_temp_27.0_vdd_3.3, 12 s |
| ss_cold | 1 | +1 | 0001 | 2.795 | 2.743 | 4 | build/trim/ss_cold/spec/trim/ss_cold_temp_27.0_vdd_3.3, 11 s |
| ff_hot | 2 | -1 | 1111 | 2.693 | 2.747 | 4 | build/trim/ff_hot/spec/trim/ff_hot_temp_27.0_vdd_3.3, 12 s |
