*------------------------------------------------------------------------------
* codes.spice   Trim code for each trimset, written by trim/search.py
*------------------------------------------------------------------------------
* Generated file: edit trim/search.py and run make trim instead.
.param code_trimset0 = -1
.param code_trimset1 = 1
.param code_trimset2 = -1
.param code = {trimset == 1 ? code_trimset1 : (trimset == 2 ? code_trimset2 : code_trimset0)}
