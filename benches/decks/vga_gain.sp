* gain at 100 MHz at one code
* Each code runs as a deck of its own. A loop over the codes with alter, or with alterparam and
* reset, left codes without an operating point at ff that converge in a fresh deck. Every node
* also gets a 10 Gohm shunt (rshunt): at ff some codes find no operating point with 1 Tohm, and
* at tt the shunt moves the gain by about 0.02 dB.
* The operating point runs at reltol 1e-5. At the default, one code at -40 C and 0.665 V landed
* 0.013 dB off, which made a step of 0.353 dB, at no extra cost in CPU.
* Direct Newton from zero never converges on this chain, so it starts in gmin stepping
* (noopiter), which saves about 100 iterations a code and moves no gain by 0.01 mdB.
.option rshunt=1e10 reltol=1e-5 noopiter

.control
ac lin 1 100meg 100meg
let gain = db(v(v2p) - v(v2n)) - db(v(padp) - v(padn))
echo "gain = $&gain"
.endc
