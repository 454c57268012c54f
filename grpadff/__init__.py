"""grpadff: an open cell library for IHP SG13G2 on a 0.48 x 7.56 um site."""
