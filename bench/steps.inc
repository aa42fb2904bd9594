* code 0 until 1260 ns, 511 until 2010 ns, then 0: each held for three periods
vcode code_source 0 pwl(0 0 1260n 0 1261n {vddd} 2010n {vddd} 2011n 0)
rcode0 code_source code0 50
rcode1 code_source code1 50
rcode2 code_source code2 50
rcode3 code_source code3 50
rcode4 code_source code4 50
rcode5 code_source code5 50
rcode6 code_source code6 50
rcode7 code_source code7 50
rcode8 code_source code8 50
