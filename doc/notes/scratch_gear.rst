Trapezoidal ringing in a scratch configuration
==============================================

The first timer runs went through a scratch configuration copied from the corner pattern, which has
no [spice] section. The timer supply current then alternated between +100 nA and -100 nA from one
time point to the next, and the sink current between +190 nA and -160 nA, while their averages were
right. With options = "method=gear" in the copy, both traces are smooth and the crossbar peak at tt
reads 0.73 uA against 0.12 uA before. Every scratch configuration now carries the gear option.
