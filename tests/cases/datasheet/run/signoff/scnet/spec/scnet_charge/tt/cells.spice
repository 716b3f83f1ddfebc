* The cells of bench scnet_charge
* scnet, extracted by Magic
