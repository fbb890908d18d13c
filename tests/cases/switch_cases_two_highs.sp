switch cases with the pll high time given twice
.param pll_high=1.19n
.param pll_high=1.2n
v1 a 0 1.8
.end
