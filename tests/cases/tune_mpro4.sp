* tune_mpro4: a behavioural mpro4 for testing the tune deck's search and figures
*
* Test circuits, never the design. Phase pk is a sine at k x 45 degrees behind p0,
* of differential peak-to-peak amplitude tx_a (pk - p(k+4)) around vdd - 0.4 V. Its
* frequency is tx_f x(a), with x(a) = 1 + sqrt(2) a / (1 - a) and
* a = 0.4583 x (1 + tanh((vctl - 1.2)/0.15)) / 2, so at tx_f = 1.25 GHz the rails
* give 1.2500 and 2.7447 GHz and 2.000 GHz lies at vctl = 1.24642 V. The block draws
* tx_i + tx_ik x vctl from vdd, and the 20 uA into ibias returns through 10 kOhm.
* tx_seed is the seed that tests/cases/tune_seed_test.inc gives the deck.
.param tx_f=1.25 tx_a=0.8 tx_i=2.5m tx_ik=0.5m tx_seed=1.2
.subckt mpro4 vdd vss ibias vctl p0 p1 p2 p3 p4 p5 p6 p7
Bal al vss V = 0.4583 * (1 + tanh((v(vctl) - 1.2) / 0.15)) / 2
Bfq fq vss V = tx_f * (1 + 1.414213562 * v(al) / (1 - v(al)))
Ral al vss 1meg
Rfq fq vss 1meg
B0 p0 vss V = v(vdd) - 0.4 + tx_a / 4 * sin(6.283185307e9 * v(fq) * time)
B1 p1 vss V = v(vdd) - 0.4 + tx_a / 4 * sin(6.283185307e9 * v(fq) * time - 0.785398163)
B2 p2 vss V = v(vdd) - 0.4 + tx_a / 4 * sin(6.283185307e9 * v(fq) * time - 1.570796327)
B3 p3 vss V = v(vdd) - 0.4 + tx_a / 4 * sin(6.283185307e9 * v(fq) * time - 2.356194490)
B4 p4 vss V = v(vdd) - 0.4 - tx_a / 4 * sin(6.283185307e9 * v(fq) * time)
B5 p5 vss V = v(vdd) - 0.4 - tx_a / 4 * sin(6.283185307e9 * v(fq) * time - 0.785398163)
B6 p6 vss V = v(vdd) - 0.4 - tx_a / 4 * sin(6.283185307e9 * v(fq) * time - 1.570796327)
B7 p7 vss V = v(vdd) - 0.4 - tx_a / 4 * sin(6.283185307e9 * v(fq) * time - 2.356194490)
Bi vdd vss I = tx_i + tx_ik * v(vctl)
Rb ibias vss 10k
.ends mpro4
