.param n=0 rsw=10k
