* CML output buffer into the serializer clock input
.subckt outbuf inp inn outp outn vb vcc vss

* emitter followers, 0.5 mA each
XQfp cfp inp fp vss npn13G2 Nx=1
XQfn cfn inn fn vss npn13G2 Nx=1
* 600 ohm in the collector takes 0.3 V off the follower's collector-emitter voltage
XRcfp vcc cfp vss rppd w=1u l=2.2u b=0
XRcfn vcc cfn vss rppd w=1u l=2.2u b=0
* 400 ohm shifts the sink collector down 0.2 V so the sink stays under 1.6 V with the tank swing on it
XRsp fp sp vss rppd w=1u l=1.5u b=0
XRsn fn sn vss rppd w=1u l=1.5u b=0
* sinks: Nx=2 at 250 uA a unit, 960 ohm takes 0.48 V
XQsp sp vb sep vss npn13G2 Nx=2
XQsn sn vb sen vss npn13G2 Nx=2
XResp sep vss vss rppd w=1u l=3.6u b=0
XResn sen vss vss rppd w=1u l=3.6u b=0

* AC coupling into the CML stage, bases at 0.84 vcc as in vcobuf
XCcp fp bp cap_cmim w=14u l=14u
XCcn fn bn cap_cmim w=14u l=14u
XRd1 vcc vbb vss rppd w=0.5u l=19u b=0
XRd2 vbb vss vss rppd w=0.5u l=100u b=0
XCbb vbb vss cap_cmim w=10u l=10u
XRbp vbb bp vss rppd w=0.5u l=19u b=0
XRbn vbb bn vss rppd w=0.5u l=19u b=0

* CML stage, 4 mA, 0.4 V single-ended swing into 100 ohm and 60 fF
XQcp outn bp ce vss npn13G2 Nx=4
XQcn outp bn ce vss npn13G2 Nx=4
XRlp vcc outp vss rppd w=5u l=1.9u b=0
XRln vcc outn vss rppd w=5u l=1.9u b=0
* tail: Nx=10 at 400 uA a unit, 120 ohm takes 0.48 V
XQt ce vb te vss npn13G2 Nx=10
XRt te vss vss rppd w=5u l=2.2u b=0
.ends outbuf
