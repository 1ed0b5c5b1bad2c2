OTA1 noise in its integrating network at 85 C

.param fclk=6.144e6 osr=128 ccmrefresh=0.4p
.csparam fclk={fclk}
.param rrefresh={1/(fclk*ccmrefresh)}

* SUPPLIES AND REFERENCES
VVSS vss 0 0
VPD pd 0 0
VVDD vdd 0 {vdd}
VCHOP chop 0 0
VVCMS vcms 0 {vcm}
RVCM vcms vcm 50
VREFPS vrefps 0 {vrefp}
VNIN vrefpn vrefps dc 0 ac 1
RREFP vrefpn vrefp 50
VREFNS vrefns 0 {vrefn}
RREFN vrefns vrefn 50
.include bench/bias_lines.inc
* int2's OTA2 tail (four PMOS units) and its CMREF unit are the consumers outside int1.
XLBP vbp vss cparasitic c=110f
XLBN vbn vss cparasitic c=15f

* PH2 NETWORK
* Every unit is on, P side to VREFP and N side to VREFN, and the top plates are on the OTA
* inputs. The inductors set the OTA inputs to VCMI at the operating point and are open from
* a hertz up, where a resistor would lower the feedback factor and raise the OTA's noise gain.
XOTA vdd vss pd vbn vbp aip ain x1p x1n cmc chop ota1
XCIP ain x1p cap_cmim w=54.77u l=54.77u
XCIN aip x1n cap_cmim w=54.77u l=54.77u
LDP ain vcmi 1e12
LDN aip vcmi 1e12
XTP tp vdd ain vss sg13_lv_nmos w=10u l=0.13u ad=2.9p as=2.9p pd=20.58u ps=20.58u
XTN tn vdd aip vss sg13_lv_nmos w=10u l=0.13u ad=2.9p as=2.9p pd=20.58u ps=20.58u
XCUP tp bp cap_cmim w=54.77u l=54.77u
XCUN tn bn cap_cmim w=54.77u l=54.77u
XRP bp vss vrefp vdd sg13_lv_pmos w=30u l=0.13u ad=8.7p as=8.7p pd=60.58u ps=60.58u
XRN bn vdd vrefn vss sg13_lv_nmos w=18u l=0.13u ad=5.22p as=5.22p pd=36.58u ps=36.58u
XPBP bp vss cparasitic c=315f
XPBN bn vss cparasitic c=315f
XPTP tp vss cparasitic c=15f
XPTN tn vss cparasitic c=15f
XPAP aip vss cparasitic c=10f
XPAN ain vss cparasitic c=10f
XPXP x1p vss cparasitic c=360f
XPXN x1n vss cparasitic c=360f

* COMMON-MODE FEEDBACK
* The refresh capacitors act as a resistor of 1/(fclk Cr) from each output to CMREF, which sits
* at VBP. Its noise is common mode.
XKP x1p cmc cap_cmim w=11.55u l=11.55u
XKN x1n cmc cap_cmim w=11.55u l=11.55u
EFP fp x1p vbp vcm 1
EFN fn x1n vbp vcm 1
RFP fp cmc {rrefresh}
RFN fn cmc {rrefresh}

* CHARGE ON THE INTEGRATING CAPACITORS
* The state that the end of PH2 leaves is the voltage across Ci1, not the output alone, because
* at high frequency the virtual ground follows the output through Ci1.
ESTATE state 0 vol='v(x1p)-v(ain)-v(x1n)+v(aip)'
BTEMP celsius 0 v=temper

* FLICKER NETWORK
* The same OTA with noiseless 100 kohm input and feedback resistors, at the same input common
* mode. Gate-current shot noise into the floating virtual ground would integrate without limit
* in the PH2 network in an AC analysis, while the sampled loop sees it as a negligible charge
* per clock, so the OTA's own low-frequency noise is taken here.
XF vdd vss pd vbn vbp fip fin fop fon fcmc chop ota1
BFS fsc 0 v='2*v(vcmi)-v(vcm)'
VNF fsp fsc dc 0 ac 1
RFIP fsp fin 100k noisy=0
RFIN fsc fip 100k noisy=0
RFFP fop fin 100k noisy=0
RFFN fon fip 100k noisy=0
XFKP fop fcmc cap_cmim w=11.55u l=11.55u
XFKN fon fcmc cap_cmim w=11.55u l=11.55u
EFFP ffp fop vbp vcm 1
EFFN ffn fon vbp vcm 1
RFRP ffp fcmc {rrefresh}
RFRN ffn fcmc {rrefresh}

.nodeset v(aip)=0.3 v(ain)=0.3 v(x1p)=0.6 v(x1n)=0.6 v(fop)=0.6 v(fon)=0.6

.control
set num_threads=1

* KT/C OF THE SAMPLING CAPACITORS
op
let kt_c = 4*1.380649e-23*(273.15+v(celsius))/(4.5e-12*128)

* GAIN FROM THE INPUT
ac dec 10 100 1k
let gain = abs(v(state))
meas ac gain_dc find gain at=1k

* SAMPLED THERMAL NOISE
* The whole closed-loop bandwidth, from the band edge up, folds into the first Nyquist zone.
* The contribution of every device is printed for the split by contributor.
noise v(state) vnin dec 20 24k 20g 1
setplot noise2
let thermal_out = onoise_total^2
echo "contributions_start"
print all
echo "contributions_end"
setplot noise1
setplot ac1
let thermal_in = noise2.thermal_out/gain_dc^2
let thermal_band = thermal_in/128

* UNCHOPPED FLICKER NOISE IN BAND
* The flicker network's noise gain is twice its signal gain, and slow OTA noise reaches the
* integrator state as an input voltage would. The spectrum measurement drops its first two
* bins, so the band from 187.5 Hz is given too.
noise v(fop,fon) vnf dec 20 20 24k
setplot noise4
let flicker_band = inoise_total^2/4
noise v(fop,fon) vnf dec 20 187.5 24k
setplot noise6
let flicker_measured = inoise_total^2/4
setplot ac1

* CHOPPED FLICKER NOISE
* The chopper moves the band to fs/2, so what stays is the 1/f density there over the band.
* K is the density times frequency, from the 20 Hz to 24 kHz band.
let flicker_k = noise4.flicker_band/ln(24e3/20)
let flicker_chopped = flicker_k/(fclk/2)*24e3

let total_band = thermal_band + flicker_chopped + op1.kt_c
let sine_power = 0.18
let total_dbfs = 10*log10(total_band/sine_power)
let white_band = thermal_band + op1.kt_c
echo "gain = $&gain_dc"
echo "thermal_band_v2 = $&thermal_band"
echo "ktc_band_v2 = $&op1.kt_c"
echo "flicker_unchopped_band_v2 = $&noise4.flicker_band"
echo "flicker_unchopped_from_187hz_v2 = $&noise6.flicker_measured"
echo "flicker_k_v2 = $&flicker_k"
echo "chopped_flicker_band_v2 = $&flicker_chopped"
echo "white_band_v2 = $&white_band"
echo "total_band_v2 = $&total_band"
echo "inband_dbfs = $&total_dbfs"
.endc

.end
