* The cells of bench pole_fast
* scnet, extracted by Magic
