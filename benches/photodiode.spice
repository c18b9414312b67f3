* Photodiode bench model

* Drive junction with the bench's own current source, for example Iph 0 junction dc 0 ac 1
.subckt photodiode junction pd
Cpd junction 0 0.5p
Rseries junction pd 20
.ends photodiode
