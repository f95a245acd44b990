* Compare the clocks in the behavioural detector with its inputs swapped, as the loop top does,
* because the oscillator's gain is negative and a late divider must pull vtune down.
xpfd vdd vss div ref_d up upb dn dnb pfd_model @parameters@
