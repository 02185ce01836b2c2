"""Delay, output resistance against code and supply-induced delay error of the badvoltpad driver."""


class ModelError(Exception):
    pass
