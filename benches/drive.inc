* drive from 2 x 50 ohm, ramped envelope, opposite phases
.param vside={sqrt(200*1e-3*10**(pin_dbm/10))}
bsourcep sourcep 0 v = {vside}*sin({2*pi*f0}*time)*min(max((time-{tdrive})/{tramp},0),1)
bsourcen sourcen 0 v = -{vside}*sin({2*pi*f0}*time)*min(max((time-{tdrive})/{tramp},0),1)
rsourcep sourcep inp 50
rsourcen sourcen inn 50
