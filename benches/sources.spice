* reference, bench common mode and the shunt's source impedance
vreference vref_source 0 {vref}
rreference vref_source vref 10
vcommon vcm_source 0 {vref}
rcommon vcm_source vcm 1k

* the bench supplies vshunt on common and vdiff from inp_source to common. inn
* mirrors inp about common, so the differential input is twice vdiff.
einn inn_source common inp_source common -1
rinp inp_source inp 50
rinn inn_source inn 50
