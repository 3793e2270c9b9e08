* bad_none: extracted by nodred extract
* the extraction wrote no subcircuit

