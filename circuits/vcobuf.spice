* tank buffer into the first divider
.subckt vcobuf inp inn outp outn vb vcc vss

* emitter followers, 0.3 mA each
XQfp cfp inp fp vss npn13G2 Nx=1
XQfn cfn inn fn vss npn13G2 Nx=1
* 1 kohm in the collector takes 0.3 V off the follower's collector-emitter voltage
XRcfp vcc cfp vss rppd w=1u l=3.7u b=0
XRcfn vcc cfn vss rppd w=1u l=3.7u b=0
* 670 ohm shifts the sink collector down 0.2 V so the sink stays under 1.6 V with the tank swing on it
XRsp fp sp vss rppd w=1u l=2.5u b=0
XRsn fn sn vss rppd w=1u l=2.5u b=0
* sinks: Nx=2 at 150 uA a unit, 1.6 kohm takes 0.48 V
XQsp sp vb sep vss npn13G2 Nx=2
XQsn sn vb sen vss npn13G2 Nx=2
XResp sep vss vss rppd w=0.5u l=3u b=0
XResn sen vss vss rppd w=0.5u l=3u b=0

* AC coupling into the CML stage
* the stage's bases sit at 0.84 vcc, where its tail keeps 0.6 V and its pair stays under 1.6 V
XCcp fp bp cap_cmim w=11.5u l=11.5u
XCcn fn bn cap_cmim w=11.5u l=11.5u
XRd1 vcc vbb vss rppd w=0.5u l=19u b=0
XRd2 vbb vss vss rppd w=0.5u l=100u b=0
XCbb vbb vss cap_cmim w=10u l=10u
XRbp vbb bp vss rppd w=0.5u l=19u b=0
XRbn vbb bn vss rppd w=0.5u l=19u b=0

* CML stage, 1.1 mA, 0.35 V single-ended swing into 340 ohm at vcc - 0.2 V, as the divider expects
XQcp outn bp ce vss npn13G2 Nx=2
XQcn outp bn ce vss npn13G2 Nx=2
XRlp vcc outp vss rppd w=2u l=2.5u b=0
XRln vcc outn vss rppd w=2u l=2.5u b=0
* tail: Nx=4 at 300 uA a unit, 400 ohm takes 0.48 V
XQt ce vb te vss npn13G2 Nx=4
XRt te vss vss rppd w=1u l=1.5u b=0

* wire to the divider
XCwp outp vss cparasitic c=15f
XCwn outn vss cparasitic c=15f
.ends vcobuf
