# CSA layout: floating dummy capacitors

The first extracted csa_inject run at tt (`signoff sim signoff/np_csa.toml
csa_inject --corner tt --samples 0`) reported a singular matrix at a node of
one dummy unit, gmin and source stepping failed, and the transient operating
point it fell back on was false (IN at 0.40 V, the fold node at 1.80 V). Every
bit then read between -478 % and +277 %.

Cause: the 25 dummy units around the injection array had their two plates
shorted to each other and to nothing else, so each was a node held only by
capacitors.

Fix: the dummies' bottom plates are joined on m3 around the ring and taken to
VSS. The next run found the operating point without a .nodeset (IN 1.057 V,
CSAO 1.007 V, fold 1.036 V, extracted, tt).
