* tia_core, extracted by Magic
