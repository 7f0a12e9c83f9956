* no cells: every deck of the model bench must fail
