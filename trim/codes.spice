*------------------------------------------------------------------------------
* codes.spice   Trim code for each trimset, written by trim/search.py
*------------------------------------------------------------------------------
* Generated file: edit trim/search.py and run make trim instead.
.param code_trimset0 = -1
.param code_trimset1 = 1
.param code_trimset2 = -1
.param code_trimset3 = -3
.param code_trimset4 = 3
.param code_trimset5 = 3
.param code_trimset6 = 6
.param code_trimset7 = -4
.param code_trimset8 = -7
.param code = {trimset == 1 ? code_trimset1 : (trimset == 2 ? code_trimset2 : (trimset == 3 ? code_trimset3 : (trimset == 4 ? code_trimset4 : (trimset == 5 ? code_trimset5 : (trimset == 6 ? code_trimset6 : (trimset == 7 ? code_trimset7 : (trimset == 8 ? code_trimset8 : code_trimset0)))))))}

* trimset with no code
* ngspice keeps the .param lines of every .if branch, so the chain above picks
* the code and this guard stops any run whose trimset has no code here.
.if (trimset == 0)
.elseif (trimset == 1)
.elseif (trimset == 2)
.elseif (trimset == 3)
.elseif (trimset == 4)
.elseif (trimset == 5)
.elseif (trimset == 6)
.elseif (trimset == 7)
.elseif (trimset == 8)
.else
VNO_CODE_FOR_TRIMSET  no_code  0  trimset_has_no_code_in_trim_codes_spice
.endif
