# Replica switch width

After the output NMOS switches were widened from 8 um to 16 um, the NMOS switch copy in the replica leg stayed at 8 um. The replica then no longer saw the same drop as the output leg, so the up and down currents were equal at a different control voltage than the design intends, and the leg was not the copy of the output switches that the ratio depends on. We set snr to 16 um, like sno and snd. At nominal devices this moved the static phase error at the slow corner, code 31, 0.9 V from 48 ps to 41 ps, and at typical, 0.3 V, from -32 ps to -36 ps.
