rc low-pass with a resistive load for the raw file reader
vin in 0 dc 0.5 ac 1 pulse(0 1 1n 100p 100p 4n 8n)
r1 in out 1k
r2 out 0 1k
c1 out 0 1p
.op
.tran 50p 8n
.ac dec 5 1meg 10g
.end
