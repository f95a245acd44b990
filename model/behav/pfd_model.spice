* Behavioural phase-frequency detector

* Port        Dir  Meaning
* vdd, vss    in   supply
* ref, div    in   clocks, digital, rising edges compared
* up, upb     out  pump up and its complement
* dn, dnb     out  pump down and its complement
.subckt pfd_model vdd vss ref div up upb dn dnb tup=60p tdn=60p treset=150p tedge=25p

* Set each flop tup or tdn after its edge and reset both treset after the later one, each
* delay taken to the half swing of the output.
ahigh high tie
.model tie d_pullup load=0
aup high ref null reset upq upn up_flop
.model up_flop d_dff clk_delay={tup-tedge/2-1p} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
adn high div null reset dnq dnn dn_flop
.model dn_flop d_dff clk_delay={tdn-tedge/2-1p} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
areset [upq dnq] reset both
.model both d_and rise_delay={treset-2p} fall_delay=1p

* drive outputs
adrive [upq upn dnq dnn] [up upb dn dnb] drive
.model drive dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise={tedge} t_fall={tedge}
.ends pfd_model
