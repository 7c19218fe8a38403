# no tap insertion: every row cell ties its wells through its own rings
