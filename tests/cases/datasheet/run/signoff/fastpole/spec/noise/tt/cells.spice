* The cells of bench noise
* scnet, extracted by Magic
