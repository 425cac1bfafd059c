sampler offset testbench, sixteen mismatch draws
.include header.spice
.include cells.spice
.csparam vdd_cs={vdd}

* supplies
Vdd vdd 0 {vdd}

* ref near vddq/4, input ramps from -14 mV to +10 mV at 0.5 mV a cycle
.param vref_nom={vddq*(0.1+0.3*59/127)}
Vref ref_src 0 {vref_nom}
Vin in_src 0 pwl(0 {vref_nom-14m} 1n {vref_nom-14m} 13n {vref_nom+10m})

* 4 GHz strobe through 50 ohm and a bench buffer
Vck ck_src 0 pulse(0 {vdd} 60p 20p 20p 105p 250p)
Rck ck_src ck_in 50
Nb1p ck_mid ck_in vdd vdd pmos_rvt nfin=4 nf=2 adej=8e-15 asej=8e-15 pdej=1.04e-6 psej=1.04e-6
Nb1n ck_mid ck_in 0 0 nmos_rvt nfin=4 adej=4e-15 asej=4e-15 pdej=0.52e-6 psej=0.52e-6
Nb2p clk ck_mid vdd vdd pmos_rvt nfin=4 nf=10 adej=40e-15 asej=40e-15 pdej=5.2e-6 psej=5.2e-6
Nb2n clk ck_mid 0 0 nmos_rvt nfin=4 nf=8 adej=32e-15 asej=32e-15 pdej=4.16e-6 psej=4.16e-6

* each sampler with its own pad and ref networks, ref as the DAC output presents it
Rin1 in_src in1 50
Cin1 in1 0 205f
Rref1 ref_src refh1 1k
Crefh1 refh1 0 1p
Riso1 refh1 ref1 50
Cref1 ref1 0 200f
X1 in1 ref1 clk q1 qb1 vdd 0 sampler mismatch=1
Cq1 q1 0 1f
Rin2 in_src in2 50
Cin2 in2 0 205f
Rref2 ref_src refh2 1k
Crefh2 refh2 0 1p
Riso2 refh2 ref2 50
Cref2 ref2 0 200f
X2 in2 ref2 clk q2 qb2 vdd 0 sampler mismatch=1
Cq2 q2 0 1f
Rin3 in_src in3 50
Cin3 in3 0 205f
Rref3 ref_src refh3 1k
Crefh3 refh3 0 1p
Riso3 refh3 ref3 50
Cref3 ref3 0 200f
X3 in3 ref3 clk q3 qb3 vdd 0 sampler mismatch=1
Cq3 q3 0 1f
Rin4 in_src in4 50
Cin4 in4 0 205f
Rref4 ref_src refh4 1k
Crefh4 refh4 0 1p
Riso4 refh4 ref4 50
Cref4 ref4 0 200f
X4 in4 ref4 clk q4 qb4 vdd 0 sampler mismatch=1
Cq4 q4 0 1f
Rin5 in_src in5 50
Cin5 in5 0 205f
Rref5 ref_src refh5 1k
Crefh5 refh5 0 1p
Riso5 refh5 ref5 50
Cref5 ref5 0 200f
X5 in5 ref5 clk q5 qb5 vdd 0 sampler mismatch=1
Cq5 q5 0 1f
Rin6 in_src in6 50
Cin6 in6 0 205f
Rref6 ref_src refh6 1k
Crefh6 refh6 0 1p
Riso6 refh6 ref6 50
Cref6 ref6 0 200f
X6 in6 ref6 clk q6 qb6 vdd 0 sampler mismatch=1
Cq6 q6 0 1f
Rin7 in_src in7 50
Cin7 in7 0 205f
Rref7 ref_src refh7 1k
Crefh7 refh7 0 1p
Riso7 refh7 ref7 50
Cref7 ref7 0 200f
X7 in7 ref7 clk q7 qb7 vdd 0 sampler mismatch=1
Cq7 q7 0 1f
Rin8 in_src in8 50
Cin8 in8 0 205f
Rref8 ref_src refh8 1k
Crefh8 refh8 0 1p
Riso8 refh8 ref8 50
Cref8 ref8 0 200f
X8 in8 ref8 clk q8 qb8 vdd 0 sampler mismatch=1
Cq8 q8 0 1f
Rin9 in_src in9 50
Cin9 in9 0 205f
Rref9 ref_src refh9 1k
Crefh9 refh9 0 1p
Riso9 refh9 ref9 50
Cref9 ref9 0 200f
X9 in9 ref9 clk q9 qb9 vdd 0 sampler mismatch=1
Cq9 q9 0 1f
Rin10 in_src in10 50
Cin10 in10 0 205f
Rref10 ref_src refh10 1k
Crefh10 refh10 0 1p
Riso10 refh10 ref10 50
Cref10 ref10 0 200f
X10 in10 ref10 clk q10 qb10 vdd 0 sampler mismatch=1
Cq10 q10 0 1f
Rin11 in_src in11 50
Cin11 in11 0 205f
Rref11 ref_src refh11 1k
Crefh11 refh11 0 1p
Riso11 refh11 ref11 50
Cref11 ref11 0 200f
X11 in11 ref11 clk q11 qb11 vdd 0 sampler mismatch=1
Cq11 q11 0 1f
Rin12 in_src in12 50
Cin12 in12 0 205f
Rref12 ref_src refh12 1k
Crefh12 refh12 0 1p
Riso12 refh12 ref12 50
Cref12 ref12 0 200f
X12 in12 ref12 clk q12 qb12 vdd 0 sampler mismatch=1
Cq12 q12 0 1f
Rin13 in_src in13 50
Cin13 in13 0 205f
Rref13 ref_src refh13 1k
Crefh13 refh13 0 1p
Riso13 refh13 ref13 50
Cref13 ref13 0 200f
X13 in13 ref13 clk q13 qb13 vdd 0 sampler mismatch=1
Cq13 q13 0 1f
Rin14 in_src in14 50
Cin14 in14 0 205f
Rref14 ref_src refh14 1k
Crefh14 refh14 0 1p
Riso14 refh14 ref14 50
Cref14 ref14 0 200f
X14 in14 ref14 clk q14 qb14 vdd 0 sampler mismatch=1
Cq14 q14 0 1f
Rin15 in_src in15 50
Cin15 in15 0 205f
Rref15 ref_src refh15 1k
Crefh15 refh15 0 1p
Riso15 refh15 ref15 50
Cref15 ref15 0 200f
X15 in15 ref15 clk q15 qb15 vdd 0 sampler mismatch=1
Cq15 q15 0 1f
Rin16 in_src in16 50
Cin16 in16 0 205f
Rref16 ref_src refh16 1k
Crefh16 refh16 0 1p
Riso16 refh16 ref16 50
Cref16 ref16 0 200f
X16 in16 ref16 clk q16 qb16 vdd 0 sampler mismatch=1
Cq16 q16 0 1f

.options noinit
.tran 0.5p 13.5n
.control
run
let half = 0.5*vdd_cs
set hv = "$&half"

* switching input of each draw, from the cycle where q first rises
let offsets = vector(16)
let k = 0
foreach i 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  meas tran tcross when v(q$i)=$hv rise=1 td=1.2n
  let cycle = floor((tcross - 106e-12)/250e-12)
  let sample = 120e-12 + 250e-12*cycle
  let offsets[k] = -14e-3 + 2e6*(sample - 1e-9) - 0.25e-3
  let k = k + 1
end
let offset_mean_mv = 1e3*mean(offsets)
let offset_sigma_mv = 1e3*sqrt(mean((offsets - mean(offsets))^2)*16/15)
let offset_worst_mv = 1e3*vecmax(abs(offsets - mean(offsets)))
echo "offset_draws = 16"
echo "offset_mean_mv = $&offset_mean_mv"
echo "offset_sigma_mv = $&offset_sigma_mv"
echo "offset_worst_mv = $&offset_worst_mv"
let offsets_mv = 1e3*offsets
print offsets_mv
.endc
.end
