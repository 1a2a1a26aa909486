# Demux deck measurement time

With every node saved, the deck's measurement script took 336 s after a 445 s transient. Each nutmeg statement looks its vectors up among all of the 10,000 or so saved vectors, about 1 ms a statement, and the script runs some 30,000 of them. The deck now saves only the 100 nets that it reads (`.save`), and the script takes 10 s.
