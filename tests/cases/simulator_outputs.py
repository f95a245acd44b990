"""Small hand-written simulator outputs for the measurement tests"""

import os

# ngspice ASCII rawfile of a .noise run: two devices, three frequencies
SPECTRUM = """Title: noise budget test spectrum
Date: written by hand
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 8
No. Points: 3
Variables:
	0	frequency	frequency grid=3
	1	inoise_spectrum	voltage-density
	2	onoise_n.xlpf.xr1.nr1	voltage-density
	3	onoise_n.xlpf.xr1.nr1_body thermal noise	voltage-density
	4	onoise_n.xcp.xmn3.nsg13_lv_nmos	voltage-density
	5	onoise_n.xcp.xmn3.nsg13_lv_nmos_flicker	voltage-density
	6	onoise_n.xcp.xmn3.nsg13_lv_nmos_idid	voltage-density
	7	onoise_spectrum	voltage-density
Values:
 0	1.000000000000000e+04
	1.000000000000000e+00
	2.000000000000000e-09
	2.000000000000000e-09
	5.000000000000000e-09
	4.000000000000000e-09
	3.000000000000000e-09
	5.385164807134504e-09
 1	1.000000000000000e+06
	1.000000000000000e+00
	2.000000000000000e-09
	2.000000000000000e-09
	3.026549190084311e-09
	4.000000000000000e-10
	3.000000000000000e-09
	3.627671429443411e-09
 2	1.000000000000000e+08
	1.000000000000000e+00
	2.000000000000000e-09
	2.000000000000000e-09
	3.000266654815868e-09
	4.000000000000000e-11
	3.000000000000000e-09
	3.605773148715820e-09
"""

# VCD as ngspice's eprvcd writes it: lock and a three-bit bus
EVENTS = """$date December 19, 2026 $end
$version ngspice 45 $end
$timescale 1 ps $end
$var wire 1 ! lock $end
$var wire 1 " prdata0 $end
$var wire 1 # prdata1 $end
$var wire 1 $ prdata2 $end
$enddefinitions $end
$dumpvars
0!
0"
0#
0$
$end
#1000
1"
#2000
1#
0"
#3000
1!
1$
#5000
0!
#6000
1!
"""

EVENTS_GARBLED = """$date December 19, 2026 $end
$timescale 1 ps $end
$var wire 1 ! lock $end
$enddefinitions $end
$dumpvars
0!
$end
#1000
1!
#20q0
0!
"""

EVENTS_NO_HEADER = """#1000
1!
"""

# The last point's four values, which a rawfile cut short lacks
SPECTRUM_TAIL = "\t3.000266654815868e-09\n\t4.000000000000000e-11\n\t3.000000000000000e-09\n\t3.605773148715820e-09\n"


def spectrum(kind="whole"):
    """The test rawfile whole, with one value garbled, or cut short before its last values."""
    if kind == "garbled":
        return SPECTRUM.replace("\t4.000000000000000e-09\n", "\t3.2e-0x9\n", 1)
    if kind == "short":
        return SPECTRUM[:-len(SPECTRUM_TAIL)]
    return SPECTRUM


def write(folder, name, text):
    """Write a case into folder and return its path."""
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path
