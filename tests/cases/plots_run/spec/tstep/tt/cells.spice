* The cells of bench ac
* jerlo_ota, extracted by Magic
