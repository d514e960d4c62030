"""Printing figures in the form that the benches' rows read: name = number."""


def figure(name, value):
    print(f"{name} = {value:.6g}")
