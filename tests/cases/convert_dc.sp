* Sixteen DC inputs of the convert bench in LSB11 of differential input (VDDA/992).
* Each lies at least 6 LSB11 from a multiple of 64, where the DAC's gaps sit.
.param x0=-905 x1=-784 x2=-663 x3=-542 x4=-421 x5=-300 x6=-179 x7=-58
.param x8=70 x9=184 x10=305 x11=426 x12=547 x13=668 x14=789 x15=910
