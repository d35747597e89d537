*------------------------------------------------------------------------------
* trim_pins.spice   Trim pins tied through 1 kOhm for the code in force
*------------------------------------------------------------------------------
* Needs the parameter code (-8..7) and the bench's supply node vddp.

* two's complement bits
.param trim_b3  = {code < 0 ? 1 : 0}
.param trim_low = {code + 8*trim_b3}
.param trim_b2  = {floor(trim_low/4)}
.param trim_b1  = {floor((trim_low - 4*trim_b2)/2)}
.param trim_b0  = {trim_low - 4*trim_b2 - 2*trim_b1}

* ties, 1 kOhm to the pin's level and an open to the other rail
RTRIM0H  t0  vddp  {trim_b0 > 0.5 ? 1k : 1e12}
RTRIM0L  t0  0     {trim_b0 > 0.5 ? 1e12 : 1k}
RTRIM1H  t1  vddp  {trim_b1 > 0.5 ? 1k : 1e12}
RTRIM1L  t1  0     {trim_b1 > 0.5 ? 1e12 : 1k}
RTRIM2H  t2  vddp  {trim_b2 > 0.5 ? 1k : 1e12}
RTRIM2L  t2  0     {trim_b2 > 0.5 ? 1e12 : 1k}
RTRIM3H  t3  vddp  {trim_b3 > 0.5 ? 1k : 1e12}
RTRIM3L  t3  0     {trim_b3 > 0.5 ? 1e12 : 1k}
