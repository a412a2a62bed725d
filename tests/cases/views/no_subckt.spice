* pair: a comment and nothing else
