[[corner]]
name = 'tt'
