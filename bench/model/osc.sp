osc: the tune bench's deck, split by band and shortened by model/bench.py
@BODY@
