* Column sink
.subckt colsink col ibp vbn vss

* column line, 3 uA
XMC1 col vbn vss vss sg13_hv_nmos w=4u l=4u   $ unit of the bias mirror, saturated from 0.2 V
XMC2 col vbn vss vss sg13_hv_nmos w=4u l=4u   $ repeated units match the reference diode
XMC3 col vbn vss vss sg13_hv_nmos w=4u l=4u

* comparator bias, 2 uA
XMB1 ibp vbn vss vss sg13_hv_nmos w=4u l=4u   $ hv so the column's own supply never stresses it
XMB2 ibp vbn vss vss sg13_hv_nmos w=4u l=4u

.ends colsink
