alterparam %(name)s = %(value)s
