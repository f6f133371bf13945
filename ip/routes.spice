* Routes between the drawn sampler and the drawn core, which lie in neither extraction

* The sampler abuts the core's left edge and the routes run over the core to its pins: the summing nodes
* on met5 (47 and 49 um, to the input pair's straps), the outputs on met4 (30 and 51 um, to the nearest
* output trunks). Every value is an estimate: Magic's figure for those routes drawn over the core's layout,
* which no extraction of the stage contains.
.subckt sampler_core_routes topp topn outp outn vss
cwrtopp topp vss 3.9f
cwrtopn topn vss 3.8f
cwrtop topp topn 2.0f
cwrtoppout topp outp 0.13f
cwrtopnout topn outp 0.13f
cwroutp outp vss 1.6f
cwroutn outn vss 4.0f
cwrout outp outn 3.5f
.ends sampler_core_routes
