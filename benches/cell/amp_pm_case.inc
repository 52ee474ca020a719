.param n=334
